# ==============================================================================
# tests/test_flow_bench.py    report reading of the flow bench
# ==============================================================================

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
RUN = CASES / "run"
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench                                             # noqa: E402


def corner(path):
    return flow_bench.parse_corner(path.read_text())


# ------------------------------------------------------------------------------
# Corner reports
# ------------------------------------------------------------------------------

def test_corner_report_is_read():
    slow = corner(RUN / "timing" / "slow.rpt")
    assert slow["corner"] == "slow"
    assert slow["setup_slack"] == pytest.approx(1.25)
    assert slow["hold_slack"] == pytest.approx(0.41)
    assert slow["cells"] == 2604
    assert slow["cell_area_um2"] == pytest.approx(36012.4)
    assert slow["core_area_um2"] == pytest.approx(87840.0)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_picked_in_either_order(order):
    reports = [corner(RUN / "timing" / f"{name}.rpt") for name in order]
    setup, setup_corner, hold, hold_corner = flow_bench.worst_over_corners(reports)
    assert (setup, setup_corner) == (pytest.approx(1.25), "slow")
    assert (hold, hold_corner) == (pytest.approx(0.09), "fast")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_negative_slack_is_kept(order):
    pair = [corner(CASES / "slow_negative_setup.rpt"), corner(CASES / "fast_negative_hold.rpt")]
    setup, setup_corner, hold, hold_corner = flow_bench.worst_over_corners([pair[index] for index in order])
    assert (setup, setup_corner) == (pytest.approx(-0.32), "slow")
    assert (hold, hold_corner) == (pytest.approx(-0.045), "fast")


@pytest.mark.parametrize("names", [("slow",), ("slow", "slow"), ("slow", "fast", "fast")])
def test_missing_or_repeated_corner_raises(names):
    reports = [corner(RUN / "timing" / f"{name}.rpt") for name in names]
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst_over_corners(reports)


@pytest.mark.parametrize("name", ["slow_garbled.rpt", "slow_untimed.rpt", "fast_without_hold.rpt",
                                  "slow_unconstrained.rpt"])
def test_unusable_report_raises(name):
    with pytest.raises(flow_bench.BenchError):
        corner(CASES / name)


# ------------------------------------------------------------------------------
# Derate and routing
# ------------------------------------------------------------------------------

def test_derate_is_read():
    assert flow_bench.parse_derate((RUN / "timing" / "slow.sdc").read_text()) == pytest.approx(5.0)


def test_smallest_derate_is_reported():
    assert flow_bench.parse_derate((CASES / "derate_uneven.sdc").read_text()) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["derate_late_only.sdc", "derate_garbled.sdc"])
def test_incomplete_derate_raises(name):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_derate((CASES / name).read_text())


def test_last_violation_count_is_read():
    assert flow_bench.parse_violations((RUN / flow_bench.ROUTE_LOG).read_text()) == 0
    assert flow_bench.parse_violations((CASES / "route_violations.log").read_text()) == 12


@pytest.mark.parametrize("name", ["route_garbled.log", "route_unfinished.log"])
def test_unusable_route_log_raises(name):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_violations((CASES / name).read_text())


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def test_finished_run_prints_figures():
    ran = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_bench.py"), "--folder", str(RUN)],
                         capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    figures = dict(line.split(" = ") for line in ran.stdout.splitlines())
    figures = {name.strip(): value.strip() for name, value in figures.items()}
    assert float(figures["setup_slack_ns"]) == pytest.approx(1.25)
    assert float(figures["hold_slack_ns"]) == pytest.approx(0.09)
    assert figures["route_violations"] == "0"
    assert float(figures["derate_pct"]) == pytest.approx(5.0)
    assert figures["cells"] == "2604"
    assert float(figures["utilisation_pct"]) == pytest.approx(41.0, abs=0.1)


@pytest.mark.parametrize("removed", ["timing/fast.rpt", "timing/slow.sdc", str(flow_bench.ROUTE_LOG)])
def test_missing_report_fails_the_bench(tmp_path, removed):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    (folder / removed).unlink()
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_run(folder)
    ran = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_bench.py"), "--folder", str(folder)],
                         capture_output=True, text=True)
    assert ran.returncode != 0 and "could not run" in ran.stderr and ran.stdout == ""
