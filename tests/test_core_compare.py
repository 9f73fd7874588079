# ==============================================================================
# tests/test_core_compare.py    extracted against schematic comparison
# ==============================================================================

import importlib.util
import pathlib

import pytest

from ricq import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("core_compare", ROOT / "benches" / "core_compare.py")
core_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_compare)


def texts():
    return (CASES / "core_qvco_output.txt").read_text(), (CASES / "core_iq_output.txt").read_text()


def test_figures_of_one_view():
    figures = core_compare.view_figures(*texts(), vdd=1.2)
    assert figures["band_low_ghz"] == pytest.approx(5.9723)
    assert figures["band_high_ghz"] == pytest.approx(6.8559)
    assert figures["overlap_steps"] == pytest.approx(1.0011)
    assert figures["step_7_8_pct"] == pytest.approx(100 * (6.3970 - 6.3456) / 6.3713, rel=1e-4)
    assert figures["gain_lock_mhz_per_v"] == pytest.approx(176.2)
    assert figures["start_ns"] == pytest.approx(1.275)
    assert figures["amplitude_v"] == pytest.approx(1.2751)
    assert figures["error_untrimmed_deg"] == pytest.approx(-1.163)
    assert figures["iq_cpu_s"] == pytest.approx(887.7)


def test_the_window_follows_the_supply():
    # At 1.14 V the top of the window is 0.84 V, which the tt table does not hold
    with pytest.raises(measure.MeasureError, match="no point for band 7 at 0.84"):
        core_compare.view_figures(*texts(), vdd=1.14)


def test_a_missing_figure_fails_the_view():
    qvco, _ = texts()
    with pytest.raises(measure.MeasureError, match="error_untrimmed_deg"):
        core_compare.view_figures(qvco, "cpu_s = 887.7\n", vdd=1.2)
    missing = (CASES / "core_qvco_missing.txt").read_text()
    with pytest.raises(measure.MeasureError, match="gain_lock_mhz_per_v"):
        core_compare.view_figures(missing, texts()[1], vdd=1.2)


def test_a_view_that_did_not_run_is_marked():
    figures = core_compare.view_figures(*texts(), vdd=1.2)
    text = core_compare.table_text({"schematic": figures, "extracted": None})
    overlap = next(line for line in text.splitlines() if line.startswith("smallest band overlap"))
    assert overlap.split()[-3:] == ["1.0011", "not", "run"]


def test_the_core_layout_of_a_configuration(tmp_path, monkeypatch):
    monkeypatch.setattr(core_compare, "ROOT", tmp_path)
    (tmp_path / "with.toml").write_text('[[cell]]\nname = "ricq_qvco_core"\nlayout = "build/gds/ricq_qvco_core.gds"\n')
    (tmp_path / "without.toml").write_text('[[cell]]\nname = "ricq_qvco_core"\nschematic = "x.sp"\n')
    (tmp_path / "other.toml").write_text('[[cell]]\nname = "ricq_buf"\n')
    assert core_compare.core_layout("with.toml") == "build/gds/ricq_qvco_core.gds"
    assert core_compare.core_layout("without.toml") is None
    with pytest.raises(measure.MeasureError, match="no cell ricq_qvco_core"):
        core_compare.core_layout("other.toml")


def test_one_command_log_per_bench(tmp_path):
    with pytest.raises(measure.MeasureError, match="0 command logs"):
        core_compare.bench_log(tmp_path, "qvco")
    for sample in ("tt_sample_1", "tt_sample_2"):
        (tmp_path / "spec" / "iq" / sample).mkdir(parents=True)
        (tmp_path / "spec" / "iq" / sample / "command.log").write_text("cpu_s = 1\n")
    with pytest.raises(measure.MeasureError, match="2 command logs"):
        core_compare.bench_log(tmp_path, "iq")


def test_commands_of_the_two_views():
    qvco = core_compare.command("signoff/ricq.toml", "qvco", "ss", "extracted", "build/x")
    assert qvco == ["signoff", "sim", "signoff/ricq.toml", "qvco", "--corner", "ss", "--out", "build/x", "-j", "1"]
    iq = core_compare.command("signoff/ricq.toml", "iq", "ss", "schematic", "build/y")
    assert iq[-5:] == ["-j", "2", "--samples", "2", "--schematic"]
    assert sum(core_compare.PROCESSES.values()) <= 2 * core_compare.LIMIT
    assert all(processes <= core_compare.LIMIT for processes in core_compare.PROCESSES.values())
