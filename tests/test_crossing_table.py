# ==============================================================================
# tests/test_crossing_table.py    crossing records and their verdicts
# ==============================================================================

import importlib.util
import pathlib

import pytest

from ricq.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GOOD = CASES / "crossings_good"
GARBLED = CASES / "crossings_garbled"

spec = importlib.util.spec_from_file_location("crossing_table", ROOT / "benches" / "crossing_table.py")
crossing_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossing_table)


def rows_of(lines, block, crossing="ss_cold"):
    return {line[3]: line for line in lines if line[0] == block and line[1] == crossing}


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_record_head_figures_and_whole_run_cpu():
    record = crossing_table.read_record(GOOD / "qvco_ss_cold.txt")
    assert record["status"] == 0
    assert record["view"].startswith("extracted, reduced netlist, layout md5 0011")
    assert record["command"].startswith("benches/qvco_bench.py --corner ss --temp -40")
    assert record["figures"]["band_low_ghz"] == "5.9300"
    assert record["cpu_s"] == pytest.approx(180.5)
    assert record["cpu_whole_run"]


def test_record_without_cpu_line_takes_bench_cpu():
    record = crossing_table.read_record(GOOD / "divider_ss_cold.txt")
    assert record["status"] == 1
    assert record["view"] == "schematic"
    assert record["cpu_s"] == pytest.approx(132.9)
    assert not record["cpu_whole_run"]


def test_missing_record_raises():
    with pytest.raises(MeasureError):
        crossing_table.read_record(GOOD / "qvco_nowhere.txt")


def test_garbled_first_line_raises():
    with pytest.raises(MeasureError):
        crossing_table.read_record(GARBLED / "qvco_ss_cold.txt")


def test_garbled_figure_raises():
    record = crossing_table.read_record(GARBLED / "buf_ss_cold.txt")
    with pytest.raises(MeasureError):
        crossing_table.duty_worst(record["figures"])


def test_missing_figure_raises():
    with pytest.raises(MeasureError):
        crossing_table.number({"start_ns": "7.1"}, "band_low_ghz")


# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------

def test_count_error_is_the_largest_in_any_order():
    assert crossing_table.count_error({"count_5970_mhz": "32 32", "count_6530_mhz": "31 34"}) == 2
    assert crossing_table.count_error({"count_5970_mhz": "34 31", "count_6530_mhz": "32 32"}) == 2
    assert crossing_table.count_error({"count_5970_mhz": "32 32 32"}) == 0
    assert crossing_table.count_error({"count_5970_mhz": "16 16"}) == 16


def test_count_error_needs_counts():
    with pytest.raises(MeasureError):
        crossing_table.count_error({"ratio_5970_mhz": "31.997"})
    with pytest.raises(MeasureError):
        crossing_table.count_error({"count_5970_mhz": "none"})


def test_duty_worst_in_both_orders():
    assert crossing_table.duty_worst({"duty_i_pct": "51.2", "duty_q_pct": "47.5"}) == pytest.approx(47.5)
    assert crossing_table.duty_worst({"duty_i_pct": "47.5", "duty_q_pct": "51.2"}) == pytest.approx(47.5)
    assert crossing_table.duty_worst({"duty_i_pct": "52.6", "duty_q_pct": "49.0"}) == pytest.approx(52.6)


def test_filter_rc_ratio():
    ratio = crossing_table.filter_rc_ratio({"filter_r_ohm": "1.121e+04", "filter_c1_pf": "61.68"})
    assert ratio == pytest.approx(11210 * 61.68e-12 / 560e-9)
    assert crossing_table.filter_rc_ratio({"filter_r_ohm": "5e3", "filter_c1_pf": "56"}) == pytest.approx(0.5)


def test_pump_r_ratio():
    figures = {"up_ua[0.60]": "330", "dn_ua[0.60]": "310", "filter_r_ohm": "1e4"}
    assert crossing_table.pump_r_ratio(figures) == pytest.approx(1.0)
    figures["filter_r_ohm"] = "5e3"
    assert crossing_table.pump_r_ratio(figures) == pytest.approx(0.5)
    del figures["dn_ua[0.60]"]
    with pytest.raises(MeasureError):
        crossing_table.pump_r_ratio(figures)


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def test_verdict_limits():
    assert crossing_table.verdict(6.41, 6.528, None) == "missed"
    assert crossing_table.verdict(6.60, 6.528, None) == "met"
    assert crossing_table.verdict(5.93, None, 6.272) == "met"
    assert crossing_table.verdict(6.30, None, 6.272) == "missed"
    assert crossing_table.verdict(47.5, 48.0, 52.0) == "missed"
    assert crossing_table.verdict(3.0, None, None) == "printed"


def test_limits_from_the_rows():
    rows = crossing_table.locked_rows(CASES / "crossings_limits.toml")
    assert crossing_table.limit_of("band_high", None, rows) == (6.528, None, "specification")
    assert crossing_table.limit_of("band_low", None, rows) == (None, 6.272, "specification")
    budget = {"min": 0.81, "max": 1.21, "source": "plan"}
    assert crossing_table.limit_of("bandwidth", budget, rows) == (0.81, 1.21, "plan")
    with pytest.raises(MeasureError):
        crossing_table.limit_of("nokit_row", None, rows)


def test_whole_table_on_cases():
    limits = ROOT / "signoff" / "ricq.limits.toml"
    lines = crossing_table.table(GOOD, limits)
    qvco = rows_of(lines, "qvco")
    assert qvco["band_low_ghz"][6] == "met"
    assert qvco["band_high_ghz"][6] == "missed"
    assert qvco["band_high_ghz"][5] == ">= 6.528"
    assert qvco["start_ns"][6] == "met"
    assert qvco["band_low_ghz"][7] == "180"

    divider = rows_of(lines, "divider")
    assert divider["count error"][4] == "2"
    assert divider["count error"][6].startswith("failed, exit status 1")

    buf = rows_of(lines, "buf")
    assert buf["duty worst pct"][6] == "missed"
    assert buf["i_to_q_deg"][6] == "met"

    assert rows_of(lines, "cp")["R x C1 / 560 ns"][6] == "missed"

    pfd = rows_of(lines, "pfd")
    assert pfd["pump balance, ps"][4] == "-21.3"
    assert pfd["pump balance, ps"][5] == "-20 to 20"
    assert pfd["pump balance, ps"][6] == "missed"
    assert pfd["gain_ps_per_ps"][6] == "printed"

    bias = rows_of(lines, "bias")
    assert bias["vvar_replica_ua"][6] == "missed"
    assert bias["reference_ua"][6] == "printed"
    assert bias["reference_ua"][7] == "8"

    # no record at all is a failure, never a pass or a skip
    assert rows_of(lines, "bias", "ff_wcs")["reference_ua"][6].startswith("failed")
    assert rows_of(lines, "qvco", "ff_wcs")["start_ns"][6].startswith("failed")
    assert len(lines) == len(crossing_table.CHECKS) * len(crossing_table.CROSSINGS)
