# ==============================================================================
# ricq/jitter_measure.py    edge jitter against a noiseless twin run
# ==============================================================================

import math

import numpy as np

from ricq.measure import MeasureError


def edge_list(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError(f"{name}: fewer than two edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times are not finite and rising")
    return edges


# ------------------------------------------------------------------------------
# Edge deviations
# ------------------------------------------------------------------------------

def deviations(noisy, clean, tolerance):
    """Each noisy edge less the clean edge it belongs to.

    Every clean edge must meet exactly one noisy edge within tolerance and no
    noisy edge may be left over, so a lost or extra edge fails rather than
    pairing the rest one cycle off.
    """
    noisy = edge_list(noisy, "noisy run")
    clean = edge_list(clean, "clean run")
    if not tolerance > 0:
        raise MeasureError("the pairing tolerance must be positive")
    if noisy.size != clean.size:
        raise MeasureError(f"{noisy.size} noisy edges against {clean.size} clean ones")
    nearest = np.searchsorted(noisy, clean)
    before = np.clip(nearest - 1, 0, noisy.size - 1)
    after = np.clip(nearest, 0, noisy.size - 1)
    chosen = np.where(np.abs(noisy[before] - clean) <= np.abs(noisy[after] - clean), before, after)
    shift = noisy[chosen] - clean
    if np.any(np.abs(shift) > tolerance) or np.unique(chosen).size != chosen.size:
        worst = float(np.max(np.abs(shift)))
        raise MeasureError(f"an edge moved {worst * 1e12:.1f} ps, beyond the {tolerance * 1e12:.1f} ps tolerance")
    return shift


def rms_jitter(shift):
    """RMS about the mean, its standard error and the lag-one correlation.

    The error of an rms from N edges is rms / sqrt(2 N), with N shrunk to
    N (1 - rho) / (1 + rho) where neighbouring edges correlate.
    """
    shift = np.asarray(shift, dtype=float)
    if shift.ndim != 1 or shift.size < 8 or not np.all(np.isfinite(shift)):
        raise MeasureError("jitter needs at least eight finite edge deviations")
    centred = shift - np.mean(shift)
    rms = float(np.sqrt(np.mean(centred ** 2)))
    if rms == 0:
        return {"rms_s": 0.0, "error_s": 0.0, "count": int(shift.size), "correlation": 0.0, "mean_s": 0.0}
    correlation = float(np.dot(centred[:-1], centred[1:]) / np.dot(centred, centred))
    effective = shift.size * (1 - max(correlation, 0.0)) / (1 + max(correlation, 0.0))
    return {"rms_s": rms, "error_s": rms / math.sqrt(2 * effective), "count": int(shift.size),
            "correlation": correlation, "mean_s": float(np.mean(shift))}


# ------------------------------------------------------------------------------
# Response of the edges to a step
# ------------------------------------------------------------------------------

def step_sensitivity(shift, edges, step_time, period, frequencies):
    """Edge shift per unit of a step applied at step_time, over frequency.

    shift holds the edge deviations of a run with a unit step against its
    clean twin. Their first difference from the step on is the impulse
    response of the edge sampler, and its transform at each frequency (at or
    below half the edge rate) gives the magnitude of the transfer.
    """
    edges = edge_list(edges, "stepped run")
    shift = np.asarray(shift, dtype=float)
    if shift.shape != edges.shape or not period > 0:
        raise MeasureError("step response needs one deviation per edge and a positive period")
    before = edges < step_time
    if np.count_nonzero(before) < 1 or np.count_nonzero(~before) < 4:
        raise MeasureError("the step needs an edge before it and four after it")
    if np.max(np.abs(shift[before])) > 1e-3 * max(np.max(np.abs(shift)), 1e-30):
        raise MeasureError("the edges moved before the step")
    response = np.diff(np.concatenate(([0.0], shift[~before])))
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(frequencies < 0) or np.any(frequencies > 0.5 / period):
        raise MeasureError("frequencies must lie between 0 and half the edge rate")
    index = np.arange(response.size)
    phases = np.exp(-2j * math.pi * np.outer(frequencies, index) * period)
    return np.abs(phases @ response), shift[~before]
