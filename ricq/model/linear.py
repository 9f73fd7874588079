# ==============================================================================
# ricq/model/linear.py    linear phase-domain loop of ricq
# ==============================================================================

import math

import numpy as np
from scipy.optimize import brentq


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Loop elements
# ------------------------------------------------------------------------------

class Loop:
    """Charge-pump loop in the phase domain.

    icp_a is the pump current that the detector and pump deliver per unit of
    phase error (the measured charge per second of time offset), so the
    detector gain is icp_a / 2 pi. The filter is R in series with C1, both in
    parallel with C2. delay_s is a pure delay in the loop, which carries the
    divider delay and half a reference period for the sampling detector.

    feed_ohm and feed_f are the oscillator's control port, a resistor in
    series with a capacitor hung on vctrl, as the varactor channels load it.
    The oscillator follows the voltage on that capacitor. Both zero leave the
    oscillator on vctrl itself.
    """

    def __init__(self, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, division, reference_hz, delay_s=0.0,
                 feed_ohm=0.0, feed_f=0.0):
        values = (icp_a, r_ohm, c1_f, kvco_hz_per_v, division, reference_hz)
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise ModelError(f"loop values must be positive: {values}")
        if not (np.isfinite(c2_f) and c2_f >= 0 and np.isfinite(delay_s) and delay_s >= 0):
            raise ModelError(f"C2 {c2_f} and delay {delay_s} must not be negative")
        feed = (feed_ohm, feed_f)
        if not (feed == (0.0, 0.0) or all(np.isfinite(value) and value > 0 for value in feed)):
            raise ModelError(f"the feed {feed} must be a positive resistor and capacitor, or both zero")
        self.icp_a = float(icp_a)
        self.r_ohm = float(r_ohm)
        self.c1_f = float(c1_f)
        self.c2_f = float(c2_f)
        self.kvco_hz_per_v = float(kvco_hz_per_v)
        self.division = float(division)
        self.reference_hz = float(reference_hz)
        self.delay_s = float(delay_s)
        self.feed_ohm = float(feed_ohm)
        self.feed_f = float(feed_f)

    @classmethod
    def sampled(cls, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, division, reference_hz, divider_delay_s=0.0,
                feed_ohm=0.0, feed_f=0.0):
        """Loop whose detector samples once a reference period, taken as half a period of delay."""
        delay = 0.5 / reference_hz + divider_delay_s
        return cls(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, division, reference_hz, delay, feed_ohm, feed_f)

    @property
    def detector_a_per_rad(self):
        return self.icp_a / (2 * math.pi)

    @property
    def vco_rad_per_s_v(self):
        return 2 * math.pi * self.kvco_hz_per_v

    def shunt_admittance(self, s):
        """C2 and the control port, across vctrl."""
        admittance = s * self.c2_f
        if self.feed_f > 0:
            admittance = admittance + 1 / (self.feed_ohm + 1 / (s * self.feed_f))
        return admittance

    def filter_impedance(self, s):
        """vctrl per unit of pump current."""
        series = self.r_ohm + 1 / (s * self.c1_f)
        return series / (1 + self.shunt_admittance(s) * series)

    def control_transfer(self, s):
        """Voltage that the oscillator follows, per volt on vctrl."""
        if self.feed_f > 0:
            return 1 / (1 + s * self.feed_ohm * self.feed_f)
        return np.ones_like(s)

    def tuning_impedance(self, s):
        """Voltage that the oscillator follows, per unit of pump current."""
        return self.filter_impedance(s) * self.control_transfer(s)

    def resistor_transfer(self, s):
        """Voltage that the oscillator follows, per volt of noise in series with R."""
        series = self.r_ohm + 1 / (s * self.c1_f)
        return self.control_transfer(s) / (1 + self.shunt_admittance(s) * series)

    def open_loop(self, frequency_hz):
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        gain = self.detector_a_per_rad * self.tuning_impedance(s) * self.vco_rad_per_s_v / (s * self.division)
        return gain * np.exp(-s * self.delay_s)

    def closed_loop(self, frequency_hz):
        """Output phase over reference phase, divided by N (1 at DC)."""
        gain = self.open_loop(frequency_hz)
        return gain / (1 + gain)

    def error_transfer(self, frequency_hz):
        """Output phase over free-running oscillator phase."""
        return 1 / (1 + self.open_loop(frequency_hz))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

GRID = np.logspace(3, math.log10(5e8), 6001)


def peaking_db(loop, grid=GRID):
    magnitude = np.abs(loop.closed_loop(grid))
    if not np.all(np.isfinite(magnitude)):
        raise ModelError("closed-loop response is not finite")
    index = int(np.argmax(magnitude))
    if 0 < index < len(grid) - 1:
        # refine on a fine grid around the coarse maximum
        fine = np.linspace(grid[index - 1], grid[index + 1], 401)
        return 20 * math.log10(max(magnitude[index], np.abs(loop.closed_loop(fine)).max()))
    return 20 * math.log10(magnitude[index])


def bandwidth_hz(loop, grid=GRID):
    """Highest frequency where the closed-loop magnitude falls through -3 dB."""
    half = 1 / math.sqrt(2)
    level = np.abs(loop.closed_loop(grid)) - half
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if len(falls) == 0:
        raise ModelError("the closed-loop response never falls through -3 dB on the grid")
    index = falls[-1]
    return brentq(lambda frequency: abs(loop.closed_loop(frequency)) - half, grid[index], grid[index + 1],
                  xtol=1e-3)


def crossover(loop, grid=GRID):
    """Unity-gain frequency of the open loop and the phase margin there, in degrees."""
    level = np.abs(loop.open_loop(grid)) - 1
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if len(falls) == 0:
        raise ModelError("the open loop never crosses unity gain on the grid")
    index = falls[-1]
    frequency = brentq(lambda value: abs(loop.open_loop(value)) - 1, grid[index], grid[index + 1], xtol=1e-3)
    margin = 180 + math.degrees(np.angle(loop.open_loop(frequency)))
    return frequency, margin


def figures(loop):
    frequency, margin = crossover(loop)
    return {
        "bandwidth_mhz": bandwidth_hz(loop) / 1e6,
        "peaking_db": peaking_db(loop),
        "crossover_mhz": frequency / 1e6,
        "phase_margin_deg": margin,
    }


def second_order_bandwidth(natural_rad_s, damping):
    """-3 dB frequency in Hz of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    term = 1 + 2 * damping ** 2
    return natural_rad_s * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)
