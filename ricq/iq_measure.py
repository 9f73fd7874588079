# ==============================================================================
# ricq/iq_measure.py    figures for the quadrature buffer, detector and comparator
# ==============================================================================

import numpy as np

from ricq.measure import MeasureError, crossings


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
