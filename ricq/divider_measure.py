# ==============================================================================
# ricq/divider_measure.py    division ratio and frequency sweep figures
# ==============================================================================

import numpy as np

from ricq.measure import MeasureError, crossings, window


# ------------------------------------------------------------------------------
# Division
# ------------------------------------------------------------------------------

def output_edges(time, output, level, start, stop):
    edges = window(crossings(time, output, level), start, stop)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} output rising edges between {start:g} and {stop:g} s")
    return edges


def cycle_counts(time, clock, output, start, stop, clock_level=0.0, output_level=0.0):
    """Clock cycles in each whole output cycle in [start, stop], rounded.

    Each output edge is placed between clock edges by interpolation. Counting
    the clock edges between output edges instead would give 1, 3, 1, 3 for a
    divide-by-two whose output edge lands on a clock edge.
    """
    edges = output_edges(time, output, output_level, start, stop)
    clock_edges = crossings(time, clock, clock_level)
    if len(clock_edges) < 2:
        raise MeasureError(f"{len(clock_edges)} clock rising edges")
    if clock_edges[0] > edges[0] or clock_edges[-1] < edges[-1]:
        raise MeasureError("the clock does not span the output cycles")
    position = np.interp(edges, clock_edges, np.arange(len(clock_edges)))
    return np.rint(np.diff(position)).astype(int)


def division_ratio(time, clock, output, start, stop, clock_level=0.0, output_level=0.0):
    """Mean output period over mean clock period, both within the output cycles."""
    edges = output_edges(time, output, output_level, start, stop)
    clock_edges = window(crossings(time, clock, clock_level), edges[0], edges[-1])
    if len(clock_edges) < 3:
        raise MeasureError(f"{len(clock_edges)} clock rising edges in the output cycles")
    clock_period = (clock_edges[-1] - clock_edges[0]) / (len(clock_edges) - 1)
    output_period = (edges[-1] - edges[0]) / (len(edges) - 1)
    return output_period / clock_period


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def highest_passing(results):
    """Top of the passing range that starts at the lowest frequency.

    results maps frequency to pass. A pass above the first failure is not
    counted, because a divider can lock to its own oscillation there.
    """
    if not results:
        raise MeasureError("no sweep points")
    best = None
    for frequency in sorted(results):
        if not results[frequency]:
            break
        best = frequency
    if best is None:
        raise MeasureError(f"the lowest sweep point {min(results):g} fails")
    return best


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def rise_time(time, value, low, high, start, stop):
    """Median time from low to high over the rising edges that start in [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not low < high:
        raise MeasureError("the low level must sit below the high level")
    leaving = window(crossings(time, value, low, "rise"), start, stop)
    arriving = crossings(time, value, high, "rise")
    durations = []
    for moment in leaving:
        later = arriving[arriving > moment]
        if len(later) == 0:
            break
        durations.append(later[0] - moment)
    if not durations:
        raise MeasureError(f"no whole rising edge between {start:g} and {stop:g} s")
    return float(np.median(durations))
