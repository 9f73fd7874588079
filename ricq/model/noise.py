# ==============================================================================
# ricq/model/noise.py    phase noise by source and integrated jitter
# ==============================================================================

import math

import numpy as np

from ricq.model.linear import ModelError

BOLTZMANN = 1.380649e-23
JITTER_BAND_HZ = (10e3, 100e6)
OFFSETS_HZ = np.logspace(3, 9, 601)


# ------------------------------------------------------------------------------
# Oscillator from its impulse sensitivity
# ------------------------------------------------------------------------------

def fourier_fit(phases, values, harmonics=4):
    """Coefficients of a periodic fit over phase in cycles (0 to 1)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 2 * harmonics + 2:
        raise ModelError(f"{phases.size} points are too few for {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ModelError("phases or values are not finite")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * order * phases), np.sin(2 * math.pi * order * phases)]
    coefficients, *_ = np.linalg.lstsq(np.array(columns).T, values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * order - 1] * np.cos(2 * math.pi * order * phases)
        value += coefficients[2 * order] * np.sin(2 * math.pi * order * phases)
    return value


def oscillator_phase_noise(isf_phases, isf_rad_per_c, bias_phases, noise_hz, noise_a2_hz, carrier_hz,
                           cores=2, offsets_hz=OFFSETS_HZ, slow_a2_hz=None):
    """Free-running phase noise S_phi (rad^2/Hz, one-sided) at offsets_hz.

    isf_rad_per_c is the phase shift per coulomb of differential charge at
    isf_phases (cycles). noise_a2_hz[k] is the differential noise current
    density into the tank with the cycle frozen at bias_phases[k], over
    noise_hz. The part at the carrier frequency is taken as white and weighted
    by the ISF squared. The excess at each offset over the density at the
    carrier is taken as slow noise and weighted by the ISF mean. slow_a2_hz,
    where given, supplies that excess from a run without the coils, whose
    series resistance would otherwise drive a low-frequency loop current
    through the held tank nodes that never reaches the devices. Every core
    is counted alike.
    """
    coefficients = fourier_fit(isf_phases, isf_rad_per_c)
    gamma = fourier_value(coefficients, bias_phases)
    noise_hz = np.asarray(noise_hz, dtype=float)
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    if not noise_hz[0] <= carrier_hz <= noise_hz[-1]:
        raise ModelError("the noise sweep does not reach the carrier")

    def densities(values):
        values = np.asarray(values, dtype=float)
        if values.shape != (len(bias_phases), len(noise_hz)) or np.any(values < 0) or not np.all(np.isfinite(values)):
            raise ModelError(f"noise densities of shape {values.shape} do not match the bias points and frequencies")
        logarithm = np.log(np.maximum(values, 1e-300))
        at_carrier = np.array([np.exp(np.interp(math.log(carrier_hz), np.log(noise_hz), row)) for row in logarithm])
        at_offsets = np.array([np.exp(np.interp(np.log(offsets_hz), np.log(noise_hz), row)) for row in logarithm])
        return at_carrier, at_offsets

    white, _ = densities(noise_a2_hz)
    slow_white, slow = densities(noise_a2_hz if slow_a2_hz is None else slow_a2_hz)
    excess = np.clip(slow - slow_white[:, None], 0, None)
    white_term = np.mean(gamma ** 2 * white)
    flicker_term = np.mean(gamma[:, None] * np.sqrt(excess), axis=0) ** 2
    return cores * (white_term + flicker_term) / (2 * math.pi * offsets_hz) ** 2


def figure_of_merit_db(ssb_dbc_hz, offset_hz, carrier_hz, power_w):
    return -ssb_dbc_hz + 20 * math.log10(carrier_hz / offset_hz) - 10 * math.log10(power_w / 1e-3)


# ------------------------------------------------------------------------------
# Edge jitter of the reference buffer and divider
# ------------------------------------------------------------------------------

def edge_phase_noise(noise_hz, input_v2_hz, gain_squared, slew_v_per_s, reference_hz, signal_hz=None,
                     offsets_hz=OFFSETS_HZ):
    """Phase noise at the detector input (rad^2/Hz) of a block whose input edge meets its own noise.

    input_v2_hz is the block's noise referred to its input, with the block
    frozen at its switching point, and gain_squared its gain there. Below
    signal_hz the output noise is referred through the gain at signal_hz
    where that is larger, because an AC-coupled input loses its gain at low
    frequency while its edges keep theirs. Noise below half the reference
    moves every edge alike and is taken as it is. Noise from there up to the
    frequency where the gain falls to one is sampled once a period, so it
    folds into a white floor. Returns the density and the rms jitter of one
    edge.
    """
    noise_hz = np.asarray(noise_hz, dtype=float)
    density = np.asarray(input_v2_hz, dtype=float)
    gain_squared = np.asarray(gain_squared, dtype=float)
    if (noise_hz.size < 2 or density.shape != noise_hz.shape or gain_squared.shape != noise_hz.shape
            or np.any(density < 0) or not slew_v_per_s > 0):
        raise ModelError("edge noise needs densities over frequency and a positive slew")
    if signal_hz is not None:
        if not noise_hz[0] <= signal_hz <= noise_hz[-1]:
            raise ModelError(f"the sweep does not reach the signal frequency {signal_hz:g} Hz")
        signal_gain = np.exp(np.interp(math.log(signal_hz), np.log(noise_hz), np.log(gain_squared)))
        referral = np.where(noise_hz < signal_hz, np.maximum(gain_squared, signal_gain), gain_squared)
        density = density * gain_squared / referral
    amplifying = np.nonzero(gain_squared >= 1.0)[0]
    if len(amplifying) == 0:
        raise ModelError("the block never amplifies its input")
    top = noise_hz[amplifying[-1]]
    half = reference_hz / 2
    if not noise_hz[0] < half < top:
        raise ModelError(f"the sweep does not reach from below {half:g} Hz to {top:g} Hz")
    fast = (noise_hz >= half) & (noise_hz <= top)
    slow = noise_hz <= half
    variance_fast = np.trapezoid(density[fast], noise_hz[fast]) / slew_v_per_s ** 2
    variance_slow = np.trapezoid(density[slow], noise_hz[slow]) / slew_v_per_s ** 2
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    logarithm = np.log(np.maximum(density, 1e-300))
    direct = np.exp(np.interp(np.log(offsets_hz), np.log(noise_hz), logarithm)) / slew_v_per_s ** 2
    timing = np.where(offsets_hz <= half, direct, 0.0) + 2 * variance_fast / reference_hz
    return (2 * math.pi * reference_hz) ** 2 * timing, math.sqrt(variance_fast + variance_slow)


# ------------------------------------------------------------------------------
# Pump noise through its switching window
# ------------------------------------------------------------------------------

def switched_noise(noise_hz, on_a2_hz, duty, reference_hz, offsets_hz=OFFSETS_HZ):
    """Density at the offsets of a noise current that flows only for duty of every reference period.

    The window's harmonics fold the on-state density at k times the reference
    down to every offset, each weighted by sinc^2(k duty) and by duty^2. Slow
    noise is weighted by duty^2 alone, white noise comes out at duty times
    its density.
    """
    noise_hz = np.asarray(noise_hz, dtype=float)
    density = np.asarray(on_a2_hz, dtype=float)
    if noise_hz.size < 2 or density.shape != noise_hz.shape or np.any(density < 0) or not 0 < duty < 1:
        raise ModelError("switched noise needs a density over frequency and a duty between 0 and 1")
    logarithm = np.log(np.maximum(density, 1e-300))
    harmonics = np.arange(1, int(noise_hz[-1] / reference_hz) + 1)
    if len(harmonics) < 2 / duty:
        raise ModelError(f"the sweep to {noise_hz[-1]:g} Hz holds too few harmonics of the reference")
    folded = np.exp(np.interp(np.log(harmonics * reference_hz), np.log(noise_hz), logarithm))
    folded = 2 * np.sum(folded * np.sinc(harmonics * duty) ** 2)
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    direct = np.exp(np.interp(np.log(offsets_hz), np.log(noise_hz), logarithm))
    return duty ** 2 * (direct + folded)


# ------------------------------------------------------------------------------
# Frequency noise of the varactor feeds
# ------------------------------------------------------------------------------

def varactor_feed_noise(noise_hz, fm_hz2_hz, offsets_hz=OFFSETS_HZ):
    """Frequency noise (Hz^2/Hz) at the offsets from a .noise sweep of the tuning gains' sum.

    fm_hz2_hz is the density of the sum over the varactor terminals of each
    terminal's voltage times its gain, so noise that several terminals share
    adds in amplitude. The sweep must reach past both ends of the offsets.
    """
    noise_hz = np.asarray(noise_hz, dtype=float)
    density = np.asarray(fm_hz2_hz, dtype=float)
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    if noise_hz.ndim != 1 or noise_hz.size < 2 or density.shape != noise_hz.shape:
        raise ModelError("feed noise needs one density for every frequency of the sweep")
    if not (np.all(np.isfinite(noise_hz)) and np.all(np.isfinite(density))):
        raise ModelError("feed noise holds a value that is not finite")
    if np.any(noise_hz <= 0) or np.any(np.diff(noise_hz) <= 0) or np.any(density < 0):
        raise ModelError("feed noise needs rising positive frequencies and densities that are not negative")
    if offsets_hz[0] < noise_hz[0] or offsets_hz[-1] > noise_hz[-1]:
        raise ModelError(f"the feed noise sweep {noise_hz[0]:g} to {noise_hz[-1]:g} Hz does not hold the offsets")
    logarithm = np.log(np.maximum(density, 1e-300))
    return np.exp(np.interp(np.log(offsets_hz), np.log(noise_hz), logarithm))


# ------------------------------------------------------------------------------
# Shaping by the loop
# ------------------------------------------------------------------------------

def shaped(loop, sources, offsets_hz=OFFSETS_HZ, temperature_c=27.0):
    """Output phase noise S_phi (rad^2/Hz) of every source.

    sources maps a name to (kind, density): 'input' is phase at the detector
    input (rad^2/Hz), 'pump' a current into vctrl (A^2/Hz), 'oscillator' the
    free-running output phase (rad^2/Hz), 'frequency' the oscillator's own
    frequency noise (Hz^2/Hz). The filter resistor's thermal noise is added
    as 'filter'.
    """
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    closed = loop.closed_loop(offsets_hz)
    error = loop.error_transfer(offsets_hz)
    result = {}
    for name, (kind, density) in sources.items():
        density = np.broadcast_to(np.asarray(density, dtype=float), offsets_hz.shape)
        if np.any(density < 0) or not np.all(np.isfinite(density)):
            raise ModelError(f"noise of {name} is negative or not finite")
        if kind == "input":
            result[name] = density * loop.division ** 2 * np.abs(closed) ** 2
        elif kind == "pump":
            result[name] = density / loop.detector_a_per_rad ** 2 * loop.division ** 2 * np.abs(closed) ** 2
        elif kind == "oscillator":
            result[name] = density * np.abs(error) ** 2
        elif kind == "frequency":
            result[name] = density / offsets_hz ** 2 * np.abs(error) ** 2
        else:
            raise ModelError(f"unknown noise kind {kind!r} for {name}")
    s = 2j * math.pi * offsets_hz
    thermal = 4 * BOLTZMANN * (temperature_c + 273.15) * loop.r_ohm
    result["filter"] = thermal * np.abs(loop.resistor_transfer(s) * loop.vco_rad_per_s_v / s * error) ** 2
    return result


def ssb_dbc_hz(phase_density):
    return 10 * np.log10(np.asarray(phase_density) / 2)


def integrated_jitter_s(offsets_hz, phase_density, carrier_hz, band=JITTER_BAND_HZ, points=4001):
    """RMS jitter of a one-sided phase noise density integrated over band."""
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    phase_density = np.asarray(phase_density, dtype=float)
    if offsets_hz.size < 2 or phase_density.shape != offsets_hz.shape:
        raise ModelError("phase noise and offsets do not match")
    if band[0] < offsets_hz[0] or band[1] > offsets_hz[-1]:
        raise ModelError(f"the band {band} is not inside the offsets")
    if np.any(phase_density < 0) or not np.all(np.isfinite(phase_density)):
        raise ModelError("phase noise is negative or not finite")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    values = np.exp(np.interp(np.log(grid), np.log(offsets_hz), np.log(np.maximum(phase_density, 1e-300))))
    variance = np.trapezoid(values, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


# ------------------------------------------------------------------------------
# Divider edges from every stage
# ------------------------------------------------------------------------------

def slow_edge_density(noise_hz, device_a2_hz, transfer_s_per_a):
    """Timing density (s^2/Hz) of the edges from slow device currents.

    device_a2_hz maps each device to its noise current density over
    noise_hz, transfer_s_per_a maps the same devices to the magnitude of the
    edge's transfer from a current in it. Devices are independent.
    """
    noise_hz = np.asarray(noise_hz, dtype=float)
    if noise_hz.ndim != 1 or noise_hz.size < 2 or np.any(noise_hz <= 0) or np.any(np.diff(noise_hz) <= 0):
        raise ModelError("slow edge noise needs rising positive frequencies")
    if set(device_a2_hz) != set(transfer_s_per_a):
        missing = sorted(set(device_a2_hz) ^ set(transfer_s_per_a))
        raise ModelError(f"devices without both a density and a transfer: {', '.join(missing)}")
    if not device_a2_hz:
        raise ModelError("slow edge noise needs at least one device")
    total = np.zeros_like(noise_hz)
    for name, density in device_a2_hz.items():
        density = np.asarray(density, dtype=float)
        transfer = np.asarray(transfer_s_per_a[name], dtype=float)
        if density.shape != noise_hz.shape or transfer.shape != noise_hz.shape:
            raise ModelError(f"{name}: density or transfer does not match the frequencies")
        if np.any(density < 0) or not np.all(np.isfinite(density)) or not np.all(np.isfinite(transfer)):
            raise ModelError(f"{name}: density is negative or not finite")
        total += density * transfer ** 2
    return total


def stage_edge_noise(noise_hz, slow_s2_hz, white_s2, reference_hz, offsets_hz=OFFSETS_HZ):
    """Phase noise at the detector input (rad^2/Hz) of one stage's edges, with its white and slow jitter.

    slow_s2_hz is the timing density of slow noise up to half the reference,
    white_s2 the variance of one edge from noise above it, which the edges
    sample once a period and so fold into a white floor. Returns the
    density, the white and the slow rms of one edge.
    """
    noise_hz = np.asarray(noise_hz, dtype=float)
    slow_s2_hz = np.asarray(slow_s2_hz, dtype=float)
    half = reference_hz / 2
    if noise_hz.ndim != 1 or slow_s2_hz.shape != noise_hz.shape or noise_hz.size < 2:
        raise ModelError("the slow timing density does not match its frequencies")
    if np.any(slow_s2_hz < 0) or not np.all(np.isfinite(slow_s2_hz)) or not white_s2 >= 0:
        raise ModelError("a timing density or variance is negative or not finite")
    # the step runs see the edges at 200 MHz, so the slow noise may stop a few percent short of half
    if not noise_hz[0] < half <= 1.05 * noise_hz[-1]:
        raise ModelError(f"the slow noise does not reach from below to {half:g} Hz")
    slow = noise_hz <= half
    variance_slow = float(np.trapezoid(slow_s2_hz[slow], noise_hz[slow]))
    offsets_hz = np.asarray(offsets_hz, dtype=float)
    logarithm = np.log(np.maximum(slow_s2_hz, 1e-300))
    direct = np.exp(np.interp(np.log(offsets_hz), np.log(noise_hz), logarithm))
    timing = np.where(offsets_hz <= half, direct, 0.0) + 2 * white_s2 / reference_hz
    return (2 * math.pi * reference_hz) ** 2 * timing, math.sqrt(white_s2), math.sqrt(variance_slow)


def frozen_white_variance(noise_hz, output_v2_hz, gain_squared, slew_v_per_s, reference_hz):
    """Edge variance from a stage's noise above half the reference, frozen as its input crosses.

    The output noise is referred to the input through the gain there and
    taken over the input slew, up to the highest frequency at which the
    stage still amplifies, as for the reference buffer.
    """
    noise_hz = np.asarray(noise_hz, dtype=float)
    density = np.asarray(output_v2_hz, dtype=float)
    gain_squared = np.asarray(gain_squared, dtype=float)
    if noise_hz.ndim != 1 or density.shape != noise_hz.shape or gain_squared.shape != noise_hz.shape:
        raise ModelError("the output noise or gain does not match its frequencies")
    if (np.any(density < 0) or np.any(gain_squared <= 0) or not np.all(np.isfinite(density))
            or not np.all(np.isfinite(gain_squared)) or not slew_v_per_s > 0):
        raise ModelError("frozen noise needs non-negative densities, positive gains and a positive slew")
    half = reference_hz / 2
    amplifying = np.nonzero((gain_squared >= 1.0) & (noise_hz >= half))[0]
    if len(amplifying) == 0:
        raise ModelError("the stage does not amplify its input above half the reference")
    top = noise_hz[amplifying[-1]]
    if not noise_hz[0] < half < top:
        raise ModelError(f"the sweep does not reach from below {half:g} Hz to {top:g} Hz")
    fast = (noise_hz >= half) & (noise_hz <= top)
    return float(np.trapezoid(density[fast] / gain_squared[fast], noise_hz[fast])) / slew_v_per_s ** 2


def output_white_variance(noise_hz, output_v2_hz, slew_v_per_s, reference_hz):
    """Edge variance from a stage's output noise above half the reference, frozen as the output crosses."""
    noise_hz = np.asarray(noise_hz, dtype=float)
    density = np.asarray(output_v2_hz, dtype=float)
    if noise_hz.ndim != 1 or density.shape != noise_hz.shape or noise_hz.size < 2:
        raise ModelError("the output noise does not match its frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)) or not slew_v_per_s > 0:
        raise ModelError("output noise needs non-negative densities and a positive slew")
    half = reference_hz / 2
    if not noise_hz[0] < half < noise_hz[-1]:
        raise ModelError(f"the sweep does not reach across {half:g} Hz")
    fast = noise_hz >= half
    return float(np.trapezoid(density[fast], noise_hz[fast])) / slew_v_per_s ** 2
