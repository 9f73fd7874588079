# ==============================================================================
# ricq/model/spur.py    reference spur from the ripple on vctrl
# ==============================================================================

import math

import numpy as np

from ricq.model.linear import ModelError


def harmonic_amplitude(time, value, start, period, order=1, points=2048):
    """Peak amplitude of one harmonic of value over the period from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 4 or time.size != value.size or not np.all(np.isfinite(value)):
        raise ModelError("ripple samples are missing or not finite")
    if start < time[0] or start + period > time[-1] or not period > 0:
        raise ModelError(f"the period from {start:g} s is not inside the ripple samples")
    grid = start + period * np.arange(points) / points
    sampled = np.interp(grid, time, value)
    component = 2 * np.mean(sampled * np.exp(-2j * math.pi * order * np.arange(points) / points))
    return float(abs(component))


def spur_dbc(ripple_v, kvco_hz_per_v, reference_hz):
    """Sideband of narrow-band FM by a ripple of ripple_v peak at the reference frequency."""
    if not (ripple_v > 0 and kvco_hz_per_v > 0 and reference_hz > 0):
        raise ModelError(f"ripple {ripple_v}, gain {kvco_hz_per_v} and reference {reference_hz} must be positive")
    index = kvco_hz_per_v * ripple_v / reference_hz
    return 20 * math.log10(index / 2)
