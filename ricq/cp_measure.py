# ==============================================================================
# ricq/cp_measure.py    charge, matching and settling figures of the pump
# ==============================================================================

import re

import numpy as np

from ricq.measure import MeasureError, integral


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def printed(log, names):
    """Values of ngspice 'print' lines (name = value); every name must appear once."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    if not all(np.isfinite(value) for value in found.values()):
        raise MeasureError("a printed value is not finite")
    return found


# ------------------------------------------------------------------------------
# Currents and charge
# ------------------------------------------------------------------------------

def mismatch_pct(up, dn):
    """UP minus DN over their mean, in percent; both given as magnitudes."""
    up, dn = float(up), float(dn)
    if not (np.isfinite(up) and np.isfinite(dn)) or up <= 0 or dn <= 0:
        raise MeasureError(f"currents {up:g} and {dn:g} are not both positive")
    return 100.0 * (up - dn) / ((up + dn) / 2)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to compare")
    return float(values[np.argmax(np.abs(values))])


def charge(time, current, start, stop, base_start, base_stop):
    """Integral of current over [start, stop] less the mean over the base window."""
    base = integral(time, current, base_start, base_stop) / (base_stop - base_start)
    return integral(time, current, start, stop) - base * (stop - start)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settling_time(time, value, start, target, band):
    """Time from start until value last enters target +- band and stays there.

    The last sample must lie inside the band, so a value that is still moving
    out of it at the end of the run fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("value and time do not match")
    if not np.all(np.isfinite(value)) or not np.isfinite(target) or not band > 0:
        raise MeasureError("value, target or band is not usable")
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"start {start:g} s is not inside the data")
    after = time >= start
    t, v = time[after], value[after]
    outside = np.abs(v - target) > band
    if outside[-1]:
        raise MeasureError(f"value {v[-1]:g} is outside {target:g} +- {band:g} at the end")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the entry into the band between the last outside sample and the next
    edge = target + np.sign(v[last] - target) * band
    share = (v[last] - edge) / (v[last] - v[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - start)
