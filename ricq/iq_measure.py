# ==============================================================================
# ricq/iq_measure.py    figures for the quadrature buffer, detector and comparator
# ==============================================================================

import numpy as np

from ricq.measure import MeasureError, crossings, delay_degrees


# ------------------------------------------------------------------------------
# Small signals in a large-signal run
# ------------------------------------------------------------------------------

def phasor(time, value, frequency, start, cycles):
    """Complex amplitude of the component at frequency over whole cycles from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if cycles < 1:
        raise MeasureError("at least one whole cycle is needed")
    stop = start + cycles / frequency
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run does not cover {start:g} to {stop:g} s")
    # Resample evenly so that uneven time steps carry no weight of their own
    points = max(64, int(cycles) * 64)
    grid = start + np.arange(points) * (stop - start) / points
    sampled = np.interp(grid, time, value)
    return 2.0 * np.mean(sampled * np.exp(-2j * np.pi * frequency * (grid - start)))


def input_capacitance(time, voltage, current, frequency, start, cycles):
    """Capacitance seen by the current flowing into a node, from the fundamental.

    Also returns the parallel resistance, infinite if the node draws no real power.
    """
    admittance = phasor(time, current, frequency, start, cycles) / phasor(time, voltage, frequency, start, cycles)
    resistance = np.inf if admittance.real <= 0 else 1.0 / admittance.real
    return admittance.imag / (2.0 * np.pi * frequency), resistance


def peak_to_peak(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.ptp(np.asarray(value, dtype=float)[inside]))


# ------------------------------------------------------------------------------
# Steps and decisions
# ------------------------------------------------------------------------------

def settling_time(time, value, start, final, band):
    """Time after start until value stays within band of final.

    The value must leave the band at some point after start, so that a step
    that never happened is not read as instant settling.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if band <= 0:
        raise MeasureError("the band must be positive")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"no samples after {start:g} s")
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        raise MeasureError("the value never left the band, so there is no step to time")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the value is still outside the band at the end of the run")
    # Interpolate the final entry into the band
    edge = final + np.sign(value[last] - final) * band
    share = (value[last] - edge) / (value[last] - value[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def decisions(time, clock, output, level, delay):
    """Logic level of output a fixed delay after every rising clock edge."""
    time = np.asarray(time, dtype=float)
    edges = crossings(time, clock, level)
    edges = edges[edges + delay <= time[-1]]
    if len(edges) == 0:
        raise MeasureError("no rising clock edge with a sample after it")
    return edges, np.interp(edges + delay, time, np.asarray(output, dtype=float)) > level


def first_crossing_after(time, value, level, instants, limit):
    """Delay from each instant to the first crossing of level, either direction, within limit."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    both = np.sort(np.concatenate([crossings(time, value, level, "rise"), crossings(time, value, level, "fall")]))
    delays = []
    for instant in np.atleast_1d(instants):
        later = both[(both > instant) & (both <= instant + limit)]
        if len(later) == 0:
            raise MeasureError(f"no crossing of {level:g} within {limit:g} s of {instant:g} s")
        delays.append(later[0] - instant)
    return np.array(delays)


# ------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------

def chopped_offset(plain, chopped):
    """Own offset with the chop low, and what is left in the mean of both chop levels."""
    values = np.array([plain, chopped], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("an offset that is not finite")
    return float(plain), float(values.mean())


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def ramp_threshold(inputs, levels):
    """Input at the single change of decision along a monotonic ramp.

    The threshold is taken halfway between the last input before the change
    and the first after it. Decisions that change more than once, or never,
    give no threshold.
    """
    inputs = np.asarray(inputs, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    if inputs.size != levels.size or inputs.size < 2:
        raise MeasureError("a ramp needs at least two decisions, one per input")
    changes = np.nonzero(levels[1:] != levels[:-1])[0]
    if len(changes) != 1:
        raise MeasureError(f"the decision changed {len(changes)} times along the ramp")
    index = changes[0]
    rising = inputs[-1] > inputs[0]
    if levels[index + 1] != rising:
        raise MeasureError("the decision turned against the ramp")
    return float(0.5 * (inputs[index] + inputs[index + 1]))


def swap_trip_points(inputs, levels, swaps, rising):
    """Trip points of each swap level from interleaved decisions on a ramp up and back down.

    A swapped decision is inverted before it is judged, so that both levels
    rise with the input. Returns {False: (up, down), True: (up, down)} for
    straight and swapped.
    """
    inputs = np.asarray(inputs, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    swaps = np.asarray(swaps, dtype=bool)
    rising = np.asarray(rising, dtype=bool)
    if not (inputs.size == levels.size == swaps.size == rising.size) or inputs.size == 0:
        raise MeasureError("inputs, decisions, swap levels and ramp directions do not match")
    if not np.all(np.isfinite(inputs)):
        raise MeasureError("an input that is not finite")
    trips = {}
    for state in (False, True):
        pair = []
        for direction in (True, False):
            chosen = (swaps == state) & (rising == direction)
            pair.append(ramp_threshold(inputs[chosen], levels[chosen] ^ state))
        trips[state] = tuple(pair)
    return trips


def swap_figures(trips):
    """Straight and swapped trip points, their residual and offset, and each level's hysteresis.

    With an exact swap the swapped trip point is minus the straight one, so the
    residual (half their sum) is zero and the offset is half their difference.
    """
    try:
        (straight_up, straight_down), (swapped_up, swapped_down) = trips[False], trips[True]
    except (KeyError, TypeError, ValueError):
        raise MeasureError("trip points of both swap levels, up and down, are needed") from None
    values = np.array([straight_up, straight_down, swapped_up, swapped_down], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a trip point that is not finite")
    straight = 0.5 * (straight_up + straight_down)
    swapped = 0.5 * (swapped_up + swapped_down)
    return {"straight": straight, "swapped": swapped,
            "residual": 0.5 * (straight + swapped), "offset": 0.5 * (straight - swapped),
            "hysteresis_straight": straight_up - straight_down,
            "hysteresis_swapped": swapped_up - swapped_down}


def misjudged(inputs, levels, trip, margin):
    """Decisions at least margin away from trip that disagree with the input."""
    inputs = np.asarray(inputs, dtype=float)
    levels = np.asarray(levels, dtype=bool)
    if inputs.size != levels.size or inputs.size == 0:
        raise MeasureError("inputs and decisions do not match")
    if not (np.all(np.isfinite(inputs)) and np.isfinite(trip)) or margin <= 0:
        raise MeasureError("inputs, trip point and a positive margin are needed")
    clear = np.abs(inputs - trip) >= margin
    return int(np.count_nonzero(clear & (levels != (inputs > trip))))


def kickback(time, value, edges, span):
    """Largest movement of value within span after each edge, from its level at the edge."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if edges.size == 0 or span <= 0:
        raise MeasureError("edges and a positive span are needed")
    if edges.min() < time[0] or edges.max() + span > time[-1]:
        raise MeasureError("an edge window lies outside the run")
    largest = 0.0
    for edge in edges:
        inside = (time > edge) & (time <= edge + span)
        if not np.any(inside):
            raise MeasureError(f"no samples within {span:g} s after {edge:g} s")
        start = np.interp(edge, time, value)
        largest = max(largest, float(np.max(np.abs(value[inside] - start))))
    return largest


# ------------------------------------------------------------------------------
# Trim searches
# ------------------------------------------------------------------------------

TRIM_BITS = 5
DECISIONS = 2 * TRIM_BITS


def level_at(time, value, instant, level):
    """Logic level of a sampled line at one instant."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s is outside the run")
    return bool(np.interp(instant, time, np.asarray(value, dtype=float)) > level)


def clock_edges(time, clock, level, count):
    """The rising clock edges, which must number exactly count."""
    edges = crossings(time, clock, level)
    if len(edges) != count:
        raise MeasureError(f"{len(edges)} rising clock edges, {count} expected")
    return edges


def check_order(decisions, swaps):
    if len(decisions) != DECISIONS or len(swaps) != DECISIONS:
        raise MeasureError(f"{len(decisions)} decisions and {len(swaps)} swap levels, {DECISIONS} expected")
    expected = [index % 2 == 1 for index in range(DECISIONS)]
    if [bool(swap) for swap in swaps] != expected:
        raise MeasureError("the decisions do not alternate straight and swapped, straight first")


def trial_codes(decisions, swaps):
    """Code applied at each of the interleaved decisions.

    A decision with the swap undone (decision XOR swap) of 1 means Q lags by
    more than 90 deg, and keeps the trial bit, since a higher code reduces
    the lag.
    """
    check_order(decisions, swaps)
    trial = [1 << (TRIM_BITS - 1)] * 2
    applied = []
    for index, (decision, swap) in enumerate(zip(decisions, swaps)):
        search = index % 2
        bit = 1 << (TRIM_BITS - 1 - index // 2)
        applied.append(trial[search])
        if not bool(decision) ^ bool(swap):
            trial[search] &= ~bit
        if bit > 1:
            trial[search] |= bit >> 1
    return applied


def trim_searches(decisions, swaps):
    """Final codes of the straight and the swapped search."""
    applied = trial_codes(decisions, swaps)
    finals = []
    for search in (0, 1):
        code = applied[DECISIONS - 2 + search]
        if not bool(decisions[DECISIONS - 2 + search]) ^ bool(swaps[DECISIONS - 2 + search]):
            code &= ~1
        finals.append(code)
    return tuple(finals)


def loaded_code(straight, swapped):
    """Mean of the two codes, halves rounded up."""
    return (straight + swapped + 1) // 2


def search_failed(straight, swapped):
    ends = (0, (1 << TRIM_BITS) - 1)
    return straight in ends or swapped in ends


# ------------------------------------------------------------------------------
# Detector and comparator in the run
# ------------------------------------------------------------------------------

def detector_fit(errors, detector, chops):
    """Gain and the offset at each chop level, fitted to detector = gain * error + offset."""
    errors = np.asarray(errors, dtype=float)
    detector = np.asarray(detector, dtype=float)
    chops = np.asarray(chops, dtype=bool)
    if not (errors.size == detector.size == chops.size) or errors.size < 3:
        raise MeasureError("the fit needs at least three points with matching lengths")
    if chops.all() or not chops.any():
        raise MeasureError("the fit needs points at both chop levels")
    if np.ptp(errors) <= 0:
        raise MeasureError("the fit needs more than one phase")
    matrix = np.column_stack([errors, ~chops, chops]).astype(float)
    (gain, low, high), *_ = np.linalg.lstsq(matrix, detector, rcond=None)
    if gain <= 0:
        raise MeasureError(f"the fitted detector gain is {gain:g} V/deg, not positive")
    return float(gain), (float(low), float(high))


def comparator_bounds(detector, swaps, decisions):
    """Interval that holds the comparator's offset, from its decisions.

    With the swap low the latch sees the detector output, with it high the
    inverse. It decides high above its offset, so every decision bounds the
    offset from one side. A side with no bound is infinite. The swap path
    can add its own offset, so the two swap levels are bounded apart, as
    {False: (low, high), True: (low, high)}.
    """
    detector = np.asarray(detector, dtype=float)
    swaps = np.asarray(swaps, dtype=bool)
    decisions = np.asarray(decisions, dtype=bool)
    if not (detector.size == swaps.size == decisions.size) or detector.size == 0:
        raise MeasureError("detector, swap and decision lists do not match")
    seen = np.where(swaps, -detector, detector)
    bounds = {}
    for state in (False, True):
        chosen = swaps == state
        below = seen[chosen & ~decisions]
        above = seen[chosen & decisions]
        bounds[state] = (float(below.max()) if below.size else -np.inf,
                         float(above.min()) if above.size else np.inf)
    return bounds


def quadrature_delay(wave, start, stop):
    """Delay of Q after I at the buffer outputs, in degrees, from the differential crossings."""
    for name in ("v(clk_ip)", "v(clk_in)", "v(clk_qp)", "v(clk_qn)"):
        if name not in wave:
            raise MeasureError(f"no {name} in the waveforms")
    time = wave["time"]
    return delay_degrees(time, wave["v(clk_ip)"] - wave["v(clk_in)"], wave["v(clk_qp)"] - wave["v(clk_qn)"],
                         0.0, start, stop)


# ------------------------------------------------------------------------------
# Settling over whole ripple periods
# ------------------------------------------------------------------------------

WHOLE = 1e-3


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or value.shape != time.shape:
        raise MeasureError("time and value must be matching lists of at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    return time, value


def _integral_to(time, value, running, instants):
    """Integral of the linearly interpolated value from the first sample to each instant."""
    index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, time.size - 2)
    at = np.interp(instants, time, value)
    return running[index] + (instants - time[index]) * (value[index] + at) / 2.0


def window_means(time, value, end, period, window, count):
    """Means of count consecutive windows ending at end, each exactly window long.

    The window must hold a whole number of periods, so that a ripple of that
    period averages out of every mean.
    """
    time, value = _trace(time, value)
    if not (period > 0 and window > 0 and count >= 1):
        raise MeasureError("the period, the window and the count must be positive")
    cycles = window / period
    if round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE:
        raise MeasureError(f"a window of {window:g} s holds {cycles:.4f} periods of {period:g} s, not a whole number")
    edges = end - window * np.arange(count, -1, -1)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError(f"the run does not cover {edges[0]:g} to {edges[-1]:g} s")
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2.0)])
    return np.diff(_integral_to(time, value, running, edges)) / window


def ripple_period(time, positive, negative, start, stop):
    """Detector ripple period, half the clock period at the crossings of positive with negative."""
    time, positive = _trace(time, positive)
    _, negative = _trace(time, negative)
    edges = crossings(time, positive - negative, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} clock edges between {start:g} and {stop:g} s, at least 3 needed")
    return float((edges[-1] - edges[0]) / (len(edges) - 1) / 2.0)


def settled_residual(time, value, end, period, window, count, tau):
    """Value at end minus the value it settles to, for a tail with time constant tau.

    A tail A exp(-t / tau) puts the mean of a window starting at s at
    A exp(-s / tau) tau (1 - exp(-window / tau)) / window above the settled
    value. The settled value and the residual at end are fitted to the
    window means by least squares, with tau given.
    """
    if not tau > 0:
        raise MeasureError("the time constant must be positive")
    if count < 2:
        raise MeasureError("at least two windows are needed to see a slope")
    means = window_means(time, value, end, period, window, count)
    starts = end - window * np.arange(count, 0, -1)
    scale = tau * -np.expm1(-window / tau) / window
    shape = scale * np.exp(-(starts - end) / tau)
    matrix = np.column_stack([np.ones(count), shape])
    (settled, left), *_ = np.linalg.lstsq(matrix, means, rcond=None)
    return float(left)
