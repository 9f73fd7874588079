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


# ------------------------------------------------------------------------------
# Phase modulation at known tones
# ------------------------------------------------------------------------------

def phase_modulation(edges, frequencies, pattern=1):
    """Complex amplitude (seconds) of the edge-time modulation at each frequency.

    The edges are fitted at once with a straight line, a fixed pattern that
    repeats every pattern edges and a cosine and sine at every frequency, so
    tones need not fall on a transform bin. They must lie below half the edge
    rate and at least two bins of the record apart. A lost or extra edge
    fails. Returns the amplitudes (cosine part real, sine part negative
    imaginary) and the rms of what the fit leaves.
    """
    edges = edge_list(edges, "modulated run")
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 1 or not np.all(np.isfinite(frequencies)):
        raise MeasureError("phase modulation needs at least one finite frequency")
    if not isinstance(pattern, int) or pattern < 1:
        raise MeasureError("the edge pattern must be a whole number of edges")
    periods = np.diff(edges)
    period = float(np.median(periods))
    if np.any(np.abs(periods - period) > 0.25 * period):
        raise MeasureError("an edge is missing or extra, or the period jumps")
    count = edges.size
    record = count * period
    if np.any(frequencies <= 0) or np.any(frequencies >= 0.5 / period * (1 - 1e-3)):
        raise MeasureError("tones must lie between 0 and half the edge rate")
    ordered = np.sort(frequencies)
    if ordered.size > 1 and np.min(np.diff(ordered)) < 2 / record * (1 - 1e-3):
        raise MeasureError("tones closer than two bins of the record cannot be told apart")
    if ordered[0] < 1 / record * (1 - 1e-3):
        raise MeasureError("the record holds less than one cycle of the lowest tone")
    index = np.arange(count)
    nominal = edges[0] + index * period
    columns = [np.ones(count), (nominal - nominal[0]) / record]
    columns += [(index % pattern == phase).astype(float) for phase in range(1, pattern)]
    fixed = len(columns)
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * nominal
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.array(columns).T
    if count < 2 * matrix.shape[1]:
        raise MeasureError(f"{count} edges are too few for {matrix.shape[1]} fitted terms")
    solution, *_ = np.linalg.lstsq(matrix, edges - nominal, rcond=None)
    residual = edges - nominal - matrix @ solution
    tones = solution[fixed:].reshape(-1, 2)
    return {"amplitudes_s": tones[:, 0] - 1j * tones[:, 1],
            "residual_s": float(np.sqrt(np.sum(residual ** 2) / (count - matrix.shape[1]))),
            "period_s": period, "record_s": record, "count": count}


def transfer_magnitude(frequency, offsets, magnitudes):
    """Magnitude of a transfer known at a few offsets, over frequency.

    Flat below the lowest and above the highest offset, straight on log-log
    axes between them.
    """
    offsets = np.asarray(offsets, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if (offsets.ndim != 1 or offsets.size < 1 or offsets.shape != magnitudes.shape
            or np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0)):
        raise MeasureError("a transfer needs rising positive offsets, one magnitude each")
    if np.any(magnitudes < 0) or not np.all(np.isfinite(magnitudes)):
        raise MeasureError("transfer magnitudes must be finite and not negative")
    frequency = np.asarray(frequency, dtype=float)
    floor = 1e-300
    return np.exp(np.interp(np.log(frequency), np.log(offsets), np.log(np.maximum(magnitudes, floor))))


def band_jitter(frequency, density, offsets, magnitudes, band):
    """RMS of a noise density taken through a transfer over a band.

    density is one-sided (units^2/Hz) over frequency, and the transfer is
    interpolated from its offsets as transfer_magnitude does.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if (frequency.ndim != 1 or frequency.size < 2 or density.shape != frequency.shape
            or np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density))):
        raise MeasureError("a density needs rising frequencies and finite values, not negative")
    if not frequency[0] <= band[0] < band[1] <= frequency[-1]:
        raise MeasureError(f"the density from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return math.sqrt(np.trapezoid(values * transfer_magnitude(grid, offsets, magnitudes) ** 2, grid))
