# ==============================================================================
# ricq/core.py    drawn QVCO core runs and the core comparison figures
# ==============================================================================

import math
import re

from ricq import measure
from ricq.spice import CIRCUITS, Setup

CORE = "ricq_qvco_core"

# Leaves around the core in the oscillator deck: coils, bias, control filter,
# buffers and the buffers' loads
LOADS = ("ricq_coil", "ricq_bias", "ricq_lf", "ricq_buf", "ricq_div2_cml", "ricq_iqdet")

LOCK_HZ = 6.4e9
LOCK_BAND = 8
LOCK_DELTA = 0.05


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

class CoreSetup(Setup):
    """Setup whose netlist holds the core alone, schematic or extracted.

    Under signoff the core's configuration passes the core in
    $SIGNOFF_NETLIST. The leaves around it are read from circuits/ in both
    cases, so the core is the only cell that the extraction changes.
    """

    def __init__(self, folder, corner_name=None, **crossing):
        super().__init__(folder, corner_name, cells=(CORE,), **crossing)

    def includes(self, parents=()):
        lines = [f".include {CIRCUITS / (name + '.sp')}" for name in LOADS]
        return super().includes(parents) + "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Gain at the locked control voltage
# ------------------------------------------------------------------------------

def lock_voltage(low_point, high_point, target=LOCK_HZ):
    """Control voltage where a band reaches target, interpolated between two (V, Hz) points.

    The band must rise with vctrl and hold target inside the two points.
    """
    (low, f_low), (high, f_high) = low_point, high_point
    values = (low, f_low, high, f_high, target)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise measure.MeasureError(f"points {low_point}, {high_point} are not finite numbers")
    if not high > low:
        raise measure.MeasureError(f"control points {low} V and {high} V are not in rising order")
    if not f_high > f_low:
        raise measure.MeasureError(f"the band falls from {f_low:.6g} Hz to {f_high:.6g} Hz")
    if not f_low <= target <= f_high:
        raise measure.MeasureError(f"{target:.6g} Hz lies outside {f_low:.6g} to {f_high:.6g} Hz")
    return low + (target - f_low) / (f_high - f_low) * (high - low)


def lock_band(table, low, high, preferred=LOCK_BAND, target=LOCK_HZ):
    """Band that holds target between the window ends low and high.

    The preferred band is taken when it holds target. Otherwise the band
    whose window puts target nearest its middle is taken, so an extracted
    core that moves down still gives the gain that the loop will see.
    """
    holding = []
    for band in sorted({band for band, _ in table}):
        if (band, low) in table and (band, high) in table and table[band, low] <= target <= table[band, high]:
            middle = (table[band, low] + table[band, high]) / 2
            holding.append((abs(middle - target), band))
    if not holding:
        raise measure.MeasureError(f"no band holds {target / 1e9:.4g} GHz between {low} V and {high} V")
    if preferred in [band for _, band in holding]:
        return preferred
    return min(holding)[1]


def gain(below, above):
    """Oscillator gain in Hz/V from two (V, Hz) points on either side of a control voltage."""
    (v_below, f_below), (v_above, f_above) = below, above
    if not all(math.isfinite(value) for value in (v_below, f_below, v_above, f_above)):
        raise measure.MeasureError("gain points are not finite")
    if not v_above > v_below:
        raise measure.MeasureError(f"gain points at {v_below} V and {v_above} V are not in rising order")
    if not (f_below > 0 and f_above > 0):
        raise measure.MeasureError("a gain point has no frequency")
    return (f_above - f_below) / (v_above - v_below)


# ------------------------------------------------------------------------------
# Band step
# ------------------------------------------------------------------------------

def band_step_pct(table, lower, upper, low, high):
    """Centre spacing of two bands in percent of the mean of their centres.

    A band's centre is the mean of its frequencies at the two window ends,
    low and high, as in the band table figures. A code above its neighbour
    that lands lower reads negative.
    """
    centres = []
    for band in (lower, upper):
        ends = []
        for vctrl in (low, high):
            if (band, vctrl) not in table:
                raise measure.MeasureError(f"band table has no point for band {band} at {vctrl} V")
            value = table[band, vctrl]
            if not math.isfinite(value) or value <= 0:
                raise measure.MeasureError(f"band {band} at {vctrl} V reads {value}")
            ends.append(value)
        centres.append(sum(ends) / 2)
    return 100 * (centres[1] - centres[0]) / ((centres[0] + centres[1]) / 2)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
BAND_ROW = re.compile(r"^\s*band\s+(\d+):((?:\s+\S+)+)\s*$")
BAND_HEAD = re.compile(r"^band table \(GHz\) at vctrl((?:\s+\S+ V)+)\s*$")


def parse_figures(text):
    """Figures printed as 'name = number', and the band table as {(band, V): Hz}.

    A figure printed twice, a value that is not a number or a band row that
    does not match its heading raises.
    """
    figures, table, voltages = {}, {}, None
    for line in text.splitlines():
        head = BAND_HEAD.match(line)
        if head:
            voltages = [float(word) for word in head.group(1).split() if word != "V"]
            continue
        row = BAND_ROW.match(line)
        if row and voltages is not None:
            values = row.group(2).split()
            if len(values) != len(voltages):
                raise measure.MeasureError(f"band row {line.strip()!r} has {len(values)} values "
                                           f"for {len(voltages)} control voltages")
            for vctrl, value in zip(voltages, values):
                try:
                    table[int(row.group(1)), vctrl] = float(value) * 1e9
                except ValueError:
                    raise measure.MeasureError(f"band row {line.strip()!r} holds {value!r}") from None
            continue
        figure = FIGURE.match(line)
        if figure:
            name, value = figure.groups()
            if name in figures:
                raise measure.MeasureError(f"{name} is printed twice")
            try:
                figures[name] = float(value)
            except ValueError:
                raise measure.MeasureError(f"{name} reads {value!r}") from None
            if not math.isfinite(figures[name]):
                raise measure.MeasureError(f"{name} reads {value!r}")
    return figures, table


def required(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasureError(f"not printed: {', '.join(missing)}")
    return [figures[name] for name in names]
