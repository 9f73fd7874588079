# ==============================================================================
# ricq/measure.py    figures from ngspice waveforms
# ==============================================================================

import math
import pathlib
import warnings

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def load_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    with open(path, errors="replace") as handle:
        names = handle.readline().split()
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    if not names or data.shape[0] < 2:
        raise MeasureError(f"{path} holds no samples")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns where {len(names)} are named")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # A breakpoint can repeat a time point; the later sample stands
    data = data[np.append(steps > 0, True)]
    return {name: data[:, column] for column, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - level
    if edge == "rise":
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    share = above[index] / (above[index] - above[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def window(edges, start, stop):
    edges = np.asarray(edges)
    return edges[(edges >= start) & (edges <= stop)]


def frequency(time, value, level, start, stop):
    edges = window(crossings(time, value, level), start, stop)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, start, stop):
    """High time over period, in percent, over whole cycles in the window."""
    rises = window(crossings(time, value, level, "rise"), start, stop)
    falls = window(crossings(time, value, level, "fall"), start, stop)
    if len(rises) < 3:
        raise MeasureError(f"{len(rises)} rising edges between {start:g} and {stop:g} s")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges in the cycle from {first:g} s")
        highs.append((fall[0] - first) / (second - first))
    return 100.0 * float(np.mean(highs))


def delay_degrees(time, lead, lag, level, start, stop):
    """Mean delay from each rising edge of lead to the next rising edge of lag.

    Returned in degrees of the lead period and folded into (-180, 180], so a
    lag a quarter period behind reads +90 and a quarter period ahead -90.
    """
    lead_edges = window(crossings(time, lead, level), start, stop)
    lag_edges = crossings(time, lag, level)
    if len(lead_edges) < 3:
        raise MeasureError(f"{len(lead_edges)} rising edges between {start:g} and {stop:g} s")
    angles = []
    for first, second in zip(lead_edges[:-1], lead_edges[1:]):
        after = lag_edges[(lag_edges >= first) & (lag_edges < second)]
        if len(after) != 1:
            raise MeasureError(f"{len(after)} lagging edges in the cycle from {first:g} s")
        angles.append(360.0 * (after[0] - first) / (second - first))
    # Average as vectors so that a spread around 180 deg does not cancel
    mean = math.degrees(math.atan2(np.mean(np.sin(np.radians(angles))), np.mean(np.cos(np.radians(angles)))))
    return mean if mean > -180.0 else mean + 360.0


def edge_offsets(reference_edges, feedback_edges):
    """Offset of the nearest feedback edge from each reference edge (positive: feedback late)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if len(feedback_edges) == 0 or len(reference_edges) == 0:
        raise MeasureError("no edges to pair")
    index = np.clip(np.searchsorted(feedback_edges, reference_edges), 1, len(feedback_edges) - 1)
    before = feedback_edges[index - 1]
    after = feedback_edges[index]
    nearest = np.where(np.abs(before - reference_edges) <= np.abs(after - reference_edges), before, after)
    return nearest - reference_edges


def phase_error(time, reference, feedback, level, cycles):
    """Mean and peak to peak of the feedback offset over the last reference cycles."""
    reference_edges = crossings(time, reference, level)
    feedback_edges = crossings(time, feedback, level)
    if len(reference_edges) < cycles + 1:
        raise MeasureError(f"{len(reference_edges)} reference edges, {cycles + 1} needed")
    period = float(np.median(np.diff(reference_edges)))
    last = reference_edges[-cycles:]
    # An edge too close to the end may have no feedback partner yet
    if last[-1] > time[-1] - period / 2:
        last = reference_edges[-cycles - 1:-1]
    offsets = edge_offsets(last, feedback_edges)
    if np.any(np.abs(offsets) > period / 2):
        raise MeasureError("a feedback edge is more than half a period from its reference")
    return float(np.mean(offsets)), float(np.ptp(offsets)), offsets


def integral(time, value, start, stop):
    """Integral of a sampled value over [start, stop], trapezoidal on the samples
    with the window's ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("value and time do not match")
    if not np.all(np.isfinite(value)):
        raise MeasureError("value holds a sample that is not finite")
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the data")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, value), grid))


def average(time, value, start, stop):
    """Time average of a sampled value over [start, stop], trapezoidal."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    t = time[inside]
    v = value[inside]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2.0 / (t[-1] - t[0]))


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def printed_number(figures, name):
    """Figure NAME of a bench's 'name = value' lines as a finite number."""
    if name not in figures:
        raise MeasureError(f"figure {name} is missing")
    try:
        value = float(figures[name])
    except ValueError:
        raise MeasureError(f"figure {name} reads {figures[name]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} reads {value}")
    return value
