# ==============================================================================
# tests/test_logic_bench.py    result reading of the logic and cold start benches
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench                                            # noqa: E402


# ------------------------------------------------------------------------------
# cocotb results
# ------------------------------------------------------------------------------

def test_failures_and_errors_count_as_misses():
    outcome = logic_bench.read_results(CASES / "cocotb_results.xml")
    assert outcome == {"cold_start_nominal": True, "end_codes": False, "reset_mid_sequence": False}


@pytest.mark.parametrize("name", ["cocotb_results_empty.xml", "cocotb_results_cut.xml", "no_such_results.xml"])
def test_unusable_results_raise(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_results(CASES / name)


def test_declared_cases_are_found():
    cases = logic_bench.declared_cases(ROOT / "tests" / "logic" / "sequencer_cases.py")
    assert "cold_start_nominal" in cases and "calibration_cannot_succeed" in cases
    assert len(cases) == len(set(cases)) >= 6


# ------------------------------------------------------------------------------
# Reset test output
# ------------------------------------------------------------------------------

def test_reset_count_is_read():
    assert logic_bench.parse_reset("unknown after reset: en = x\nreset_unknown_outputs = 3\n") == 3
    assert logic_bench.parse_reset("reset_unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("parse, name, other", [
    (logic_bench.parse_reset, "reset_unknown_outputs", "reset_wrong_values"),
    (logic_bench.parse_reset_values, "reset_wrong_values", "reset_unknown_outputs"),
])
@pytest.mark.parametrize("text, returncode", [
    ("", 0),
    ("{other} = 0\n", 0),
    ("{name} = \n", 0),
    ("{name} = two\n", 0),
    ("{name} = 0\n{name} = 2\n", 0),
    ("{name} = 0\n", 1),
])
def test_reset_output_without_one_count_raises(parse, name, other, text, returncode):
    with pytest.raises(logic_bench.BenchError):
        parse(text.format(name=name, other=other), returncode)


def test_wrong_reset_values_are_read():
    text = "wrong value: CTRL after reset = 00000645, 00000605 expected\nreset_unknown_outputs = 0\nreset_wrong_values = 2\n"
    assert logic_bench.parse_reset_values(text) == 2
    assert logic_bench.parse_reset(text) == 0
    assert logic_bench.parse_reset_values("reset_wrong_values = 0\n") == 0


# ------------------------------------------------------------------------------
# Cold start inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["plant_short_table.json", "no_such_plant.json"])
def test_cold_start_refuses_a_bad_plant(name, tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cold_start.py"), str(CASES / name),
                             "--folder", str(tmp_path)], capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "cold_start_us" not in result.stdout


# ------------------------------------------------------------------------------
# Synthesis statistics
# ------------------------------------------------------------------------------

def test_cell_count_is_read():
    text = "=== ricq_logic ===\n\n     1613 wires\n     1877 cells\n       84   $_ANDNOT_\n"
    assert logic_bench.parse_cells(text) == 1877


def test_statistics_without_cells_raise():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_cells("=== ricq_logic ===\n     1613 wires\n")


# ------------------------------------------------------------------------------
# Cold start on a known plant
# ------------------------------------------------------------------------------

def test_cold_start_of_a_plant_that_does_not_drift(tmp_path):
    # Band 7 locks at 0.673 V, 0.227 V inside the top of the window, and stays there
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cold_start.py"),
                             str(CASES / "plant_no_drift.json"), "--folder", str(tmp_path), "--vdd", "1.2"],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split("=") for line in result.stdout.splitlines())
    figures = {name.strip(): float(value) for name, value in figures.items()}
    assert 15.5 <= figures["cold_start_us"] <= 18.5
    assert figures["cold_start_band"] == 7
    for mode in ("run", "hold"):
        assert figures[f"drift_margin_{mode}_v"] == pytest.approx(0.227, abs=0.005)
        assert figures[f"drift_flagged_{mode}"] == 0
