# ==============================================================================
# ricq/pfd_measure.py    pulse, skew and transfer figures of the PFD
# ==============================================================================

import numpy as np

from ricq.measure import MeasureError, crossings, window


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def pulses(time, value, level, start, stop):
    """(rise, fall) of every high pulse whose rising crossing lies in [start, stop)."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        after = falls[falls > rise]
        if len(after) == 0:
            raise MeasureError(f"pulse rising at {rise:g} s never falls")
        found.append((float(rise), float(after[0])))
    return found


def pulse_width(time, value, level, start, stop):
    """Width of the one high pulse that rises in [start, stop)."""
    found = pulses(time, value, level, start, stop)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} pulses between {start:g} and {stop:g} s, one expected")
    rise, fall = found[0]
    return fall - rise


def high_share(time, value, level, start, stop):
    """Share of [start, stop] spent above level, in percent."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the data")
    edges = np.concatenate(([start], window(crossings(time, value, level, "rise"), start, stop),
                            window(crossings(time, value, level, "fall"), start, stop), [stop]))
    edges.sort()
    middles = (edges[:-1] + edges[1:]) / 2
    high = np.interp(middles, time, value) > level
    return 100.0 * float(np.sum(np.diff(edges)[high])) / (stop - start)


def transitions(time, value, low, high, start, stop):
    """10 to 90 % style transition times between low and high, rising and falling.

    Every crossing of the middle level in [start, stop] must be bracketed by
    crossings of low and high on the same edge.
    """
    middle = (low + high) / 2
    found = {}
    for edge, first, last in (("rise", low, high), ("fall", high, low)):
        starts = crossings(time, value, first, edge)
        ends = crossings(time, value, last, edge)
        times = []
        for moment in window(crossings(time, value, middle, edge), start, stop):
            before = starts[starts <= moment]
            after = ends[ends >= moment]
            if len(before) == 0 or len(after) == 0:
                raise MeasureError(f"{edge} edge at {moment:g} s does not span {low:g} to {high:g}")
            times.append(after[0] - before[-1])
        found[edge] = np.array(times)
    if len(found["rise"]) == 0 or len(found["fall"]) == 0:
        raise MeasureError(f"no complete pulse between {start:g} and {stop:g} s")
    return found


# ------------------------------------------------------------------------------
# Complementary outputs
# ------------------------------------------------------------------------------

def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError("no values to pick from")
    return float(values[np.argmax(np.abs(values))])


def crossing_skews(time, true, complement, level, start, stop, limit):
    """Delay of the complement crossing that answers each true crossing.

    Returns arrays for the rising and for the falling edges of the true signal
    in [start, stop]. An answer further than limit away counts as missing.
    """
    skews = {}
    for edge, answer in (("rise", "fall"), ("fall", "rise")):
        mine = window(crossings(time, true, level, edge), start, stop)
        theirs = crossings(time, complement, level, answer)
        if len(mine) == 0:
            raise MeasureError(f"no {edge} crossing between {start:g} and {stop:g} s")
        found = []
        for moment in mine:
            if len(theirs) == 0 or np.min(np.abs(theirs - moment)) > limit:
                raise MeasureError(f"complement has no {answer} crossing near {moment:g} s")
            found.append(theirs[np.argmin(np.abs(theirs - moment))] - moment)
        skews[edge] = np.array(found)
    return skews


def idle_error(time, true, complement, rail, moments):
    """Largest shortfall of the complement below rail at moments when true is idle.

    A moment counts as idle where true is below a tenth of rail. Catches a
    complement left part way after a reset.
    """
    true_now = np.interp(moments, time, true)
    complement_now = np.interp(moments, time, complement)
    idle = true_now < rail / 10
    if not np.any(idle):
        raise MeasureError("the output is never idle at the moments given")
    return float(np.max(rail - complement_now[idle]))


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def line_fit(x, y):
    """Gain, intercept on the x axis and largest deviation from a straight line."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError("a line needs three or more matching points")
    if np.ptp(y) == 0:
        raise MeasureError("flat transfer")
    gain, offset = np.polyfit(x, y, 1)
    deviation = worst(y - (gain * x + offset))
    return float(gain), float(-offset / gain), deviation


# ------------------------------------------------------------------------------
# Detector and pump together
# ------------------------------------------------------------------------------

def charge_balance(offsets, charges):
    """Straight line through net charge against feedback offset.

    Returns the gain (charge per second of offset), the charge at zero offset
    and the offset at which the charge is zero. A late feedback edge lengthens
    UP, so the gain must be positive.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size != charges.size or offsets.size < 3:
        raise MeasureError("a balance needs three or more matching points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("an offset or charge is not finite")
    if np.ptp(offsets) == 0:
        raise MeasureError("every point has the same offset")
    gain, at_zero = np.polyfit(offsets, charges, 1)
    if gain <= 0:
        raise MeasureError(f"charge falls as the feedback gets later (gain {gain:g} A)")
    return {"gain": float(gain), "zero_charge": float(at_zero), "balance": float(-at_zero / gain)}
