# ==============================================================================
# ricq/duty_measure.py    duty cycle of differential clock outputs
# ==============================================================================

import numpy as np

from ricq.measure import MeasureError, crossings, window

MIN_CYCLES = 10
# A period this far from the median means a glitch or a missed crossing
PERIOD_SPREAD = 0.1


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _samples(time, *values):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("fewer than two time points")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasureError(f"a waveform has {array.size} samples against {time.size} time points")
    for array in (time, *arrays):
        if not np.all(np.isfinite(array)):
            raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    return time, arrays


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

def duty_at_level(time, value, level, start, stop, min_cycles=MIN_CYCLES):
    """High time over period in percent, over the whole cycles between start and stop."""
    time, (value,) = _samples(time, value)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    rises = window(crossings(time, value, level, "rise"), start, stop)
    falls = window(crossings(time, value, level, "fall"), start, stop)
    if len(rises) < min_cycles + 1:
        raise MeasureError(f"{max(len(rises) - 1, 0)} whole cycles between {start:g} and {stop:g} s, "
                           f"{min_cycles} needed")
    periods = np.diff(rises)
    median = float(np.median(periods))
    if np.any(np.abs(periods - median) > PERIOD_SPREAD * median):
        raise MeasureError(f"a cycle between {start:g} and {stop:g} s is more than "
                           f"{PERIOD_SPREAD:.0%} away from the median period")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling crossings in the cycle from {first:g} s")
        highs.append((fall[0] - first) / (second - first))
    return 100.0 * float(np.mean(highs))


def crossing_duty(time, positive, negative, start, stop, min_cycles=MIN_CYCLES):
    """Duty cycle of positive at its crossings with negative, where a differential receiver switches."""
    time, (positive, negative) = _samples(time, positive, negative)
    return duty_at_level(time, positive - negative, 0.0, start, stop, min_cycles)


def midpoint_duty(time, value, start, stop, min_cycles=MIN_CYCLES):
    """Duty cycle of one output about its own midpoint in the window, for comparison only."""
    time, (value,) = _samples(time, value)
    inside = value[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    level = (inside.max() + inside.min()) / 2
    return duty_at_level(time, value, level, start, stop, min_cycles)


def worst(duties):
    """The duty cycle farthest from 50 %, with its sign kept (48.1 stays 48.1)."""
    values = [float(value) for value in duties]
    if not values:
        raise MeasureError("no duty cycles to compare")
    if not all(np.isfinite(values)):
        raise MeasureError("a duty cycle is not finite")
    return max(values, key=lambda value: abs(value - 50.0))
