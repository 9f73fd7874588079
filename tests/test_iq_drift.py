# ==============================================================================
# tests/test_iq_drift.py    drift runs, readings and the mismatch die check
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import iq_bench                                               # noqa: E402
import iq_drift                                               # noqa: E402
from iq_drift import DriftError                               # noqa: E402
from ricq.measure import MeasureError                          # noqa: E402
from ricq.spice import SimulationError                         # noqa: E402

CASES = ROOT / "tests" / "cases" / "iq_drift"
CLOCK = 6.25e9


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_trim_reading_known_answer():
    result = iq_drift.reading(case("trim_cold_seed1.txt"), held=False)
    assert result["seed"] == 1 and result["temp"] == -40.0 and result["vdd"] == 1.2
    assert result["code"] == 19
    assert result["error"] == pytest.approx(-0.195)
    assert result["untrimmed"] == pytest.approx(2.483)
    assert result["step"] == pytest.approx(-0.8456)
    assert result["vctrl"] == pytest.approx(0.6143)
    assert result["frequency"] == pytest.approx(6.39910e9)
    assert result["cpu"] == pytest.approx(758.3)
    assert result["failed"] is False


def test_held_reading_known_answer():
    result = iq_drift.reading(case("held_cold_seed1.txt"), held=True)
    assert result["code"] == 19 and result["temp"] == -40.0
    assert result["error"] == pytest.approx(-0.168)
    assert result["duty"] == pytest.approx(50.220)
    assert "step" not in result
    hot = iq_drift.reading(case("held_hot_seed2.txt"), held=True)
    assert (hot["seed"], hot["temp"], hot["code"]) == (2, 125.0, 15)
    assert hot["error"] == pytest.approx(0.046)
    assert hot["vctrl"] == pytest.approx(0.5791)


def test_a_trim_output_is_not_a_held_one():
    with pytest.raises(DriftError):
        iq_drift.reading(case("trim_cold_seed1.txt"), held=True)


@pytest.mark.parametrize("old, new", [
    ("error_trimmed_deg = -0.195", "error_trimmed_deg = -0.1x5"),
    ("error_trimmed_deg = -0.195", "error_trimmed_deg = nan"),
    ("error_trimmed_deg = -0.195\n", ""),
    ("code_loaded = 19", "code_loaded = 19.5"),
    ("trim_step_deg = -0.8456\n", "trim_step_deg = -0.8456\ntrim_step_deg = -0.8456\n"),
    ("core_view = extracted", "core_view = schematic"),
    ("core_view = extracted\n", ""),
])
def test_garbled_trim_output_fails(old, new):
    text = case("trim_cold_seed1.txt")
    assert old in text
    with pytest.raises(DriftError):
        iq_drift.reading(text.replace(old, new), held=False)


@pytest.mark.parametrize("text", ["", "iq_bench failed: the run stopped at 1e-08 s\n"])
def test_empty_output_fails(text):
    with pytest.raises(DriftError):
        iq_drift.reading(text, held=True)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def entry(seed, trimmed, cold, hot, step=-0.8, failed=False):
    return {"seed": seed, "lines": 10,
            "trim": {"code": 19, "error": trimmed, "step": step, "failed": failed, "duty": 50.2},
            "cold": {"error": cold, "duty": 50.2}, "hot": {"error": hot, "duty": 50.3}}


def test_drift_is_hot_less_trimmed():
    row, = iq_drift.drift_rows([entry(1, -0.178, -0.170, 0.5, step=-0.8471)])
    assert row["drift"] == pytest.approx(0.678)
    assert row["steps"] == pytest.approx(0.678 / 0.8471)
    assert row["check"] == pytest.approx(0.008)
    assert row["held_drift"] == pytest.approx(0.670)


def test_a_rising_step_is_refused():
    with pytest.raises(DriftError):
        iq_drift.drift_rows([entry(1, 0.1, 0.1, 0.4, step=0.8)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_takes_the_largest_drift_in_either_order(order):
    entries = [entry(1, 0.1, 0.1, 0.4, step=-0.8), entry(2, 0.2, 0.25, -0.7, step=-0.9)]
    rows = iq_drift.drift_rows([entries[index] for index in order])
    figures = iq_drift.summary(rows)
    assert figures["worst"] == pytest.approx(-0.9)
    assert figures["worst_seed"] == 2
    assert figures["worst_steps"] == pytest.approx(-1.0)
    assert figures["mean"] == pytest.approx(-0.3)
    assert figures["mean_abs"] == pytest.approx(0.6)
    assert figures["check"] == pytest.approx(0.05)
    assert figures["held_worst"] == pytest.approx(-0.95)
    assert figures["held_mean"] == pytest.approx(-0.325)
    assert (figures["step_low"], figures["step_high"]) == pytest.approx((0.8, 0.9))


def test_summary_of_nothing_fails():
    with pytest.raises(DriftError):
        iq_drift.summary([])


def test_frequency_misses():
    runs = {name: {"frequency": 6.4e9} for name in ("trim", "cold", "hot")}
    runs["hot"] = {"frequency": 6.4e9 * (1 - 1.5 * iq_drift.FREQUENCY_LIMIT)}
    misses = iq_drift.frequency_misses([{"seed": 3, **runs}])
    assert len(misses) == 1 and "seed 3 hot" in misses[0]


# ------------------------------------------------------------------------------
# Mismatch die
# ------------------------------------------------------------------------------

def test_same_seed_gives_the_same_die_at_both_temperatures():
    assert iq_drift.same_die(case("listing_seed3_cold.txt"), case("listing_seed3_hot.txt")) == 5


def test_another_seed_gives_another_die():
    with pytest.raises(DriftError):
        iq_drift.same_die(case("listing_seed3_cold.txt"), case("listing_seed4_cold.txt"))


def test_a_missing_device_fails():
    lines = case("listing_seed3_hot.txt").splitlines(keepends=True)
    shorter = "".join(line for line in lines if "c.xc.c1" not in line)
    with pytest.raises(DriftError):
        iq_drift.same_die(case("listing_seed3_cold.txt"), shorter)


@pytest.mark.parametrize("text", ["", "   12 : vdd vdd 0 1.2\n"])
def test_a_listing_without_transistors_fails(text):
    with pytest.raises(DriftError):
        iq_drift.device_lines(text)


def test_a_cut_transistor_line_fails():
    text = case("listing_seed3_cold.txt")
    line = next(line for line in text.splitlines() if "n.xmn." in line)
    with pytest.raises(DriftError):
        iq_drift.device_lines(text.replace(line, line[:line.index("delvto=")]))


def test_listing_deck_replaces_the_control_block():
    deck = "* title\nvsup vdd 0 1.2\n.tran 1p 1n\n.control\nrun\nwrdata wave.txt v(a)\n.endc\n.end\n"
    listed = iq_drift.listing_deck(deck)
    assert listed.startswith("* title\nvsup vdd 0 1.2\n.tran 1p 1n\n.control\nlisting e > ")
    assert "run" not in listed and "wrdata" not in listed
    with pytest.raises(DriftError):
        iq_drift.listing_deck("* title\nvsup vdd 0 1.2\n.end\n")


def test_listing_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(DriftError):
        iq_drift.listing(tmp_path, "iq.sp")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_a_run_past_its_time_out_fails(tmp_path):
    with pytest.raises(DriftError):
        iq_drift.run_process([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "log.txt", 0.5)


@pytest.mark.parametrize("script", ["print('seed = 1')", "import sys; sys.exit(1)"])
def test_a_bench_run_that_fails_or_prints_too_little_fails(tmp_path, monkeypatch, script):
    monkeypatch.setattr(iq_drift, "bench_command", lambda *arguments: [sys.executable, "-c", script])
    with pytest.raises(DriftError):
        iq_drift.Runner(tmp_path, 1).bench(1, "trim_cold", iq_drift.COLD)


def test_a_bench_run_at_the_wrong_code_fails(tmp_path, monkeypatch):
    text = case("held_cold_seed1.txt")
    script = f"print({text!r}, end='')"
    monkeypatch.setattr(iq_drift, "bench_command", lambda *arguments: [sys.executable, "-c", script])
    runner = iq_drift.Runner(tmp_path, 1)
    assert runner.bench(1, "held_cold", iq_drift.COLD, 19)["error"] == pytest.approx(-0.168)
    with pytest.raises(DriftError):
        runner.bench(1, "held_cold", iq_drift.COLD, 18)
    with pytest.raises(DriftError):
        runner.bench(1, "held_hot", iq_drift.HOT, 19)


def test_bench_command_names_the_crossing_and_code(tmp_path):
    command = iq_drift.bench_command(4, 125.0, tmp_path, 17)
    text = " ".join(command)
    assert "--seed 4 " in text and "--temp 125 " in text and "--vdd 1.2 " in text and "--lock-vctrl" in text
    assert command[-2:] == ["--hold-code", "17"]
    assert "--hold-code" not in iq_drift.bench_command(4, -40.0, tmp_path)


# ------------------------------------------------------------------------------
# Bench options for a held code and a crossing
# ------------------------------------------------------------------------------

def test_held_controls_hold_the_code_and_keep_the_rest_low():
    lines = dict(line.split(" ", 1) for line in iq_bench.held_controls(1.2, 18).splitlines())
    levels = {name[len("vhold_"):]: float(text.split()[-1]) for name, text in lines.items()}
    assert set(levels) == set(iq_bench.CONTROLS)
    assert [levels[f"trim{bit}"] for bit in range(5)] == [0.0, 1.2, 0.0, 0.0, 1.2]
    assert levels["comp_clk"] == levels["comp_swap"] == levels["det_chop"] == levels["trim_fail"] == 0.0
    assert lines["vhold_trim1"].startswith("trim1_a 0 ")


@pytest.mark.parametrize("code", [-1, 32])
def test_held_controls_refuse_a_code_out_of_range(code):
    with pytest.raises(SimulationError):
        iq_bench.held_controls(1.2, code)


def test_trim_step_from_the_tried_codes():
    codes = [16, 16, 24, 24, 20, 20, 18, 22, 17, 21]
    assert iq_bench.trim_step(codes, [103.0 - 0.8 * code for code in codes]) == pytest.approx(-0.8)
    assert iq_bench.trim_step(codes, [70.0 + 0.8 * code for code in codes]) == pytest.approx(0.8)


@pytest.mark.parametrize("codes, phases", [([16, 16, 24, 24], [90.0, 90.0, 84.0, 84.0]),
                                           ([16, 24, 20], [90.0, 84.0]),
                                           ([16, 24, 20], [90.0, float("nan"), 87.0])])
def test_trim_step_refuses_too_few_codes_or_bad_phases(codes, phases):
    with pytest.raises(MeasureError):
        iq_bench.trim_step(codes, phases)


@pytest.mark.parametrize("frequency, expected", [(6.3906e9, 0.65), (6.4094e9, 0.55)])
def test_next_vctrl_moves_by_the_gain(frequency, expected):
    assert iq_bench.next_vctrl(0.6, frequency, 6.4e9, 0.3, 0.9) == pytest.approx(expected)


@pytest.mark.parametrize("frequency", [6.2e9, 6.6e9, float("nan"), 0.0])
def test_next_vctrl_refuses_a_point_out_of_reach(frequency):
    with pytest.raises(MeasureError):
        iq_bench.next_vctrl(0.6, frequency, 6.4e9, 0.3, 0.9)


def held_wave(code, stop=30e-9, edge=None):
    """Buffer outputs at CLOCK with Q exactly a quarter period after I, trim lines at code."""
    time = np.linspace(0.0, stop, 300001)
    angle = 2 * np.pi * CLOCK * time
    wave = {
        "time": time,
        "v(clk_ip)": 0.9 + 0.2 * np.sin(angle), "v(clk_in)": 0.9 - 0.2 * np.sin(angle),
        "v(clk_qp)": 0.9 + 0.2 * np.sin(angle - math.pi / 2), "v(clk_qn)": 0.9 - 0.2 * np.sin(angle - math.pi / 2),
        "v(det_p)": 0.6 + 1e-3 + 1e-3 * np.sin(2 * angle), "v(det_n)": np.full(time.size, 0.6),
        "v(comp_clk)": np.zeros(time.size),
    }
    for bit in range(5):
        wave[f"v(trim{bit})"] = np.full(time.size, 1.2 if code >> bit & 1 else 0.0)
    if edge is not None:
        wave["v(comp_clk)"] = np.where(time > edge, 1.2, 0.0)
    return wave


def test_held_figures_known_answer():
    results = iq_bench.held_figures(held_wave(18), 1.2, 30e-9, 18)
    assert results["held"] == pytest.approx(90.0, abs=0.01)
    assert results["frequency"] == pytest.approx(CLOCK, rel=1e-5)
    assert results["detector"] == pytest.approx(1e-3, abs=2e-6)
    assert results["duties"]["i"] == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("wave, stop", [(held_wave(17), 30e-9), (held_wave(18, edge=10e-9), 30e-9),
                                        (held_wave(18, stop=20e-9), 30e-9)])
def test_held_figures_refuse_a_wrong_code_a_clock_or_a_short_run(wave, stop):
    with pytest.raises(MeasureError):
        iq_bench.held_figures(wave, 1.2, stop, 18)
