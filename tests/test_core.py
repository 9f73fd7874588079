# ==============================================================================
# tests/test_core.py    core comparison figures and printed-figure reader
# ==============================================================================

import pathlib

import pytest

from ricq import core, measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def table_of(rows, low=0.3, high=0.9):
    """Band table {(band, V): Hz} from rows of (low end, high end) in GHz."""
    table = {}
    for band, (bottom, top) in enumerate(rows):
        table[band, low] = bottom * 1e9
        table[band, high] = top * 1e9
    return table


# ------------------------------------------------------------------------------
# Locked control voltage and gain
# ------------------------------------------------------------------------------

def test_lock_voltage_of_a_straight_band():
    # 6.3 GHz at 0.3 V to 6.5 GHz at 0.9 V, so 6.4 GHz at 0.6 V
    assert core.lock_voltage((0.3, 6.3e9), (0.9, 6.5e9)) == pytest.approx(0.6, abs=1e-9)
    assert core.lock_voltage((0.3, 6.35e9), (0.9, 6.45e9)) == pytest.approx(0.6, abs=1e-9)
    assert core.lock_voltage((0.3, 6.4e9), (0.9, 6.6e9)) == pytest.approx(0.3, abs=1e-9)
    assert core.lock_voltage((0.3, 6.2e9), (0.9, 6.5e9)) == pytest.approx(0.7, abs=1e-9)


def test_lock_voltage_refuses_a_band_that_misses_or_falls():
    with pytest.raises(measure.MeasureError, match="outside"):
        core.lock_voltage((0.3, 6.1e9), (0.9, 6.3e9))
    with pytest.raises(measure.MeasureError, match="falls"):
        core.lock_voltage((0.3, 6.5e9), (0.9, 6.3e9))
    with pytest.raises(measure.MeasureError, match="rising order"):
        core.lock_voltage((0.9, 6.3e9), (0.3, 6.5e9))
    with pytest.raises(measure.MeasureError, match="finite"):
        core.lock_voltage((0.3, float("nan")), (0.9, 6.5e9))


def test_gain_of_two_points():
    # 17.6 MHz over 0.1 V is 176 MHz/V
    assert core.gain((0.55, 6.3912e9), (0.65, 6.4088e9)) == pytest.approx(176e6, rel=1e-9)
    assert core.gain((0.55, 6.4088e9), (0.65, 6.3912e9)) == pytest.approx(-176e6, rel=1e-9)
    with pytest.raises(measure.MeasureError, match="rising order"):
        core.gain((0.65, 6.3912e9), (0.55, 6.4088e9))
    with pytest.raises(measure.MeasureError, match="no frequency"):
        core.gain((0.55, 0.0), (0.65, 6.4088e9))
    with pytest.raises(measure.MeasureError, match="finite"):
        core.gain((0.55, float("inf")), (0.65, 6.4088e9))


def test_lock_band_prefers_band_8_and_otherwise_the_nearest_middle():
    rows = [(6.0 + 0.05 * band, 6.12 + 0.05 * band) for band in range(16)]
    table = table_of(rows)
    # Bands 6 to 8 hold 6.4 GHz; band 8 is preferred though band 7's middle is nearer
    assert core.lock_band(table, 0.3, 0.9) == 8
    assert core.lock_band(table, 0.3, 0.9, preferred=12) == 7
    # The same choice when the table is built in the other order
    reversed_table = dict(reversed(list(table.items())))
    assert core.lock_band(reversed_table, 0.3, 0.9, preferred=12) == 7


def test_lock_band_with_a_table_that_misses_the_target():
    table = table_of([(5.0, 5.1), (5.1, 5.2)])
    with pytest.raises(measure.MeasureError, match="no band holds"):
        core.lock_band(table, 0.3, 0.9)


# ------------------------------------------------------------------------------
# Band step
# ------------------------------------------------------------------------------

def test_step_between_two_bands():
    # Centres 6.35 and 6.40 GHz: 0.05 over 6.375 is 0.784 %
    table = table_of([(6.30, 6.40), (6.35, 6.45)])
    assert core.band_step_pct(table, 0, 1, 0.3, 0.9) == pytest.approx(100 * 0.05 / 6.375, rel=1e-9)
    assert core.band_step_pct(table, 1, 0, 0.3, 0.9) == pytest.approx(-100 * 0.05 / 6.375, rel=1e-9)


def test_step_uses_both_window_ends():
    # Band 1 is 0.1 GHz up at the low end and 0.3 GHz up at the high end: 0.2 on average
    table = table_of([(6.0, 6.2), (6.1, 6.5)])
    assert core.band_step_pct(table, 0, 1, 0.3, 0.9) == pytest.approx(100 * 0.2 / 6.2, rel=1e-9)


def test_step_with_a_missing_or_bad_point():
    table = table_of([(6.30, 6.40), (6.35, 6.45)])
    del table[1, 0.9]
    with pytest.raises(measure.MeasureError, match="no point for band 1"):
        core.band_step_pct(table, 0, 1, 0.3, 0.9)
    table[1, 0.9] = float("nan")
    with pytest.raises(measure.MeasureError, match="reads nan"):
        core.band_step_pct(table, 0, 1, 0.3, 0.9)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_reads_a_qvco_bench_output():
    figures, table = core.parse_figures((CASES / "core_qvco_output.txt").read_text())
    assert figures["overlap_steps"] == pytest.approx(1.0011)
    assert figures["gain_lock_mhz_per_v"] == pytest.approx(176.2)
    assert figures["cpu_s"] == pytest.approx(640.3)
    assert table[0, 0.3] == pytest.approx(5.9723e9)
    assert table[15, 0.9] == pytest.approx(6.8559e9)
    assert table[8, 0.6] == pytest.approx(6.3988e9)
    assert len(table) == 48
    assert core.band_step_pct(table, 7, 8, 0.3, 0.9) == pytest.approx(
        100 * (6.3970 - 6.3456) / ((6.3970 + 6.3456) / 2), rel=1e-4)


def test_a_garbled_figure_raises():
    with pytest.raises(measure.MeasureError, match="overlap_steps reads"):
        core.parse_figures((CASES / "core_qvco_garbled.txt").read_text())


def test_a_short_band_row_raises():
    text = "band table (GHz) at vctrl 0.30 V  0.90 V\n  band  0: 5.9723\n"
    with pytest.raises(measure.MeasureError, match="1 values for 2"):
        core.parse_figures(text)


def test_a_figure_printed_twice_raises():
    with pytest.raises(measure.MeasureError, match="printed twice"):
        core.parse_figures("start_ns = 1.2\nstart_ns = 1.3\n")


def test_a_missing_figure_raises():
    figures, _ = core.parse_figures((CASES / "core_qvco_missing.txt").read_text())
    with pytest.raises(measure.MeasureError, match="not printed: gain_lock_mhz_per_v"):
        core.required(figures, ("overlap_steps", "gain_lock_mhz_per_v"))
