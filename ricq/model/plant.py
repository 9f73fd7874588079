# ==============================================================================
# ricq/model/plant.py    analog blocks as the sequencer sees them
# ==============================================================================

import math

import numpy as np
from scipy.linalg import expm

BANDS = 16
TRIM_MID = 16
SUBSTEPS = 10                  # pump and filter steps a reference cycle
DETECTOR_TAU_S = 5e-9          # detector filter, settles in about 20 ns
SUPPLY_V = 1.2


class PlantError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Band tables
# ------------------------------------------------------------------------------

def band_table(centre_hz=6.02e9, step=0.0085, span_steps=1.9, vctrl_v=(0.3, 0.6, 0.9), scale=1.0):
    """Bands whose centres are one step apart and span span_steps over the window.

    The centre of each band sits at the middle of vctrl_v, and the frequency
    rises linearly with vctrl and with the band code.
    """
    middle = 0.5 * (vctrl_v[0] + vctrl_v[-1])
    half_window = 0.5 * (vctrl_v[-1] - vctrl_v[0])
    table = []
    for band in range(BANDS):
        centre = scale * centre_hz * (1 + step) ** band
        slope = centre * step * span_steps / (2 * half_window)
        table.append([centre + slope * (v - middle) for v in vctrl_v])
    return table


def check_table(vctrl_v, table):
    points = np.asarray(vctrl_v, dtype=float)
    values = np.asarray(table, dtype=float)
    if points.ndim != 1 or len(points) < 2 or np.any(np.diff(points) <= 0):
        raise PlantError("band_vctrl_v must hold two or more rising voltages")
    if values.shape != (BANDS, len(points)):
        raise PlantError(f"a band table needs {BANDS} rows of {len(points)} frequencies, got {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise PlantError("a band table holds a frequency that is not a positive number")
    return points, values


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

class Plant:
    """Oscillator, divider, PFD, pump, filter, detector and comparator.

    advance() moves the plant on by one reference period with the
    sequencer's outputs held, and returns the fb transitions in that period
    as (time from the period's start, level).
    """

    def __init__(self, parameters, reference_period_s=None, detector_tau_s=None, supply_v=SUPPLY_V):
        self.parameters = parameters
        self.loop = parameters.loop
        self.points, self.cold = check_table(parameters.band_vctrl_v, parameters.band_hz)
        self.hot = None
        if parameters.band_hz_hot:
            _, self.hot = check_table(parameters.band_vctrl_v, parameters.band_hz_hot)
        self.table = self.cold.copy()
        self.scale = 1.0
        self.period = reference_period_s or 1.0 / self.loop.reference_hz
        self.detector_tau = detector_tau_s or getattr(parameters, "detector_tau_s", DETECTOR_TAU_S)
        self.supply = supply_v

        # Sequencer outputs
        self.en = 0
        self.preset = 0
        self.band = 8
        self.trim = TRIM_MID
        self.chop = 0

        # State
        self.time = 0.0
        self.enabled_at = None
        self.phase = 0.6
        self.pfd = 0
        self.v1 = 0.0
        self.vctrl = 0.0
        self.detector = 0.0
        self.next_reference = 0.0

        # Filter, exact for a constant current over one step
        loop = self.loop
        self.step = self.period / SUBSTEPS
        a = np.array([[-1 / (loop.r_ohm * loop.c1_f), 1 / (loop.r_ohm * loop.c1_f), 0.0],
                      [1 / (loop.r_ohm * loop.c2_f), -1 / (loop.r_ohm * loop.c2_f), 1 / loop.c2_f],
                      [0.0, 0.0, 0.0]])
        self.discrete = expm(a * self.step)

    # --------------------------------------------------------------------------
    # Blocks
    # --------------------------------------------------------------------------

    def set_drift(self, fraction):
        """Moves the band table from the cold one (0) to the hot one (1)."""
        if self.hot is None:
            raise PlantError("the plant has no hot band table")
        self.table = self.cold + fraction * (self.hot - self.cold)

    def output_hz(self, band=None, vctrl=None):
        # Beyond the table the end values hold, as the varactor flattens outside the window
        band = self.band if band is None else band
        vctrl = self.vctrl if vctrl is None else vctrl
        return self.scale * float(np.interp(vctrl, self.points, self.table[band]))

    def running(self):
        return self.en and self.enabled_at is not None and self.time - self.enabled_at >= self.parameters.bias_settle_s

    def iq_error_deg(self, trim=None):
        trim = self.trim if trim is None else trim
        return self.parameters.iq_error_code16_deg + self.parameters.trim_step_deg * (trim - TRIM_MID)

    def detector_target_v(self):
        # Chopping inverts the detector's own offset and keeps the sign of its signal
        offset = self.parameters.detector_offset_v * (-1 if self.chop else 1)
        return self.parameters.detector_v_per_deg * self.iq_error_deg() + offset

    def decide(self, swap):
        """The comparator's decision, high when its inputs after the swap are positive."""
        seen = -self.detector if swap else self.detector
        return int(seen + self.parameters.comparator_offset_v > 0)

    def pump_a(self):
        if self.pfd > 0:
            return self.loop.icp_up_a
        if self.pfd < 0:
            return -self.loop.icp_dn_a
        return 0.0

    # --------------------------------------------------------------------------
    # One reference period
    # --------------------------------------------------------------------------

    def apply(self, en, preset, band, trim, chop):
        if en and not self.en:
            self.enabled_at = self.time
        self.en, self.preset, self.band, self.trim, self.chop = int(en), int(preset), int(band), int(trim), int(chop)

    def advance(self):
        start = self.time
        transitions = []

        # Stopped oscillator holds fb low
        if not self.running() and self.phase % 1.0 < 0.5:
            self.phase = math.floor(self.phase) + 0.6
            transitions.append((0.0, 0))

        for _ in range(SUBSTEPS):
            self._substep(transitions, start)

        gain = 1.0 - math.exp(-self.period / self.detector_tau)
        self.detector += (self.detector_target_v() - self.detector) * gain
        return transitions

    def _substep(self, transitions, start):
        t0 = self.time
        t1 = t0 + self.step
        rate = self.output_hz() / self.loop.division if self.running() else 0.0

        # Reference and fb edges in this step, in time order
        events = []
        while self.next_reference < t1 - 1e-18:
            events.append((self.next_reference, "ref"))
            self.next_reference += self.period
        if rate > 0:
            half = math.floor(self.phase * 2) + 1
            while t0 + (half / 2 - self.phase) / rate < t1:
                events.append((t0 + (half / 2 - self.phase) / rate, "rise" if half % 2 == 0 else "fall"))
                half += 1
        events.sort()

        # PFD and pump
        charge = 0.0
        time = t0
        closed = self.en and not self.preset
        for when, kind in events:
            charge += self.pump_a() * (when - time)
            time = when
            if kind == "fall":
                transitions.append((when - start, 0))
                continue
            if kind == "rise":
                transitions.append((when - start, 1))
            if not closed:
                continue
            move = 1 if kind == "ref" else -1
            if self.pfd == -move:
                self.pfd = 0
                charge += (self.loop.icp_up_a - self.loop.icp_dn_a) * self.loop.reset_delay_s
            else:
                self.pfd = move
        charge += self.pump_a() * (t1 - time)
        self.phase += rate * self.step

        # Filter, or held at vmid
        if not closed:
            self.pfd = 0
            if self.preset:
                self.v1 = self.vctrl = self.parameters.vmid_v
        else:
            current = charge / self.step
            state = self.discrete @ np.array([self.v1, self.vctrl, current])
            self.v1 = min(max(state[0], 0.0), self.supply)
            self.vctrl = min(max(state[1], 0.0), self.supply)
        self.time = t1
