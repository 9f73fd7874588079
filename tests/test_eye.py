# ==============================================================================
# tests/test_eye.py    eye closure from the four edges and the jitter
# ==============================================================================

import math
import pathlib
import shutil

import pytest

from ricq import eye
from ricq.eye import EyeError

CASES = pathlib.Path(__file__).parent / "cases" / "eye"
DEGREE_PS = 156.25 / 360


def run_folder(tmp_path, samples, values="values.csv"):
    """samples maps 'corner_sample_n' to the text of its bench log."""
    base = tmp_path / "ricq" / "spec"
    (base / "iq").mkdir(parents=True)
    if values:
        shutil.copy(CASES / values, base / "values.csv")
    for name, text in samples.items():
        (base / "iq" / name).mkdir()
        (base / "iq" / name / "command.log").write_text(text)
    return tmp_path


def log(iq, duty_i, duty_q):
    return f"seed = 1\niq_trimmed_deg = {iq}\nduty_i_pct = {duty_i}\nduty_q_pct = {duty_q}\nduty_pct = {duty_i}\n"


# ------------------------------------------------------------------------------
# Slots
# ------------------------------------------------------------------------------

def test_ideal_edges_close_nothing():
    assert eye.slot_widths_deg(90.0, 50.0, 50.0) == pytest.approx((90, 90, 90, 90))
    assert eye.narrowing_ps(90.0, 50.0, 50.0) == pytest.approx(0.0, abs=1e-12)


def test_quadrature_error_narrows_two_slots():
    assert eye.slot_widths_deg(91.0, 50.0, 50.0) == pytest.approx((91, 89, 91, 89))
    assert eye.narrowing_ps(91.0, 50.0, 50.0) == pytest.approx(1.0 * DEGREE_PS, rel=1e-9)


def test_duty_error_moves_the_falling_edge():
    # 1 % of duty is 3.6 deg of the period
    assert eye.slot_widths_deg(90.0, 51.0, 50.0) == pytest.approx((90, 93.6, 86.4, 90))
    assert eye.narrowing_ps(90.0, 51.0, 50.0) == pytest.approx(3.6 * DEGREE_PS, rel=1e-9)
    assert eye.narrowing_ps(90.0, 50.5, 50.0) == pytest.approx(1.8 * DEGREE_PS, rel=1e-9)


def test_sign_of_the_quadrature_error_counts_with_duty():
    # with I high for longer, Q late widens the slot that Q early shortens
    assert eye.narrowing_ps(91.0, 50.5, 50.0) == pytest.approx(1.0 * DEGREE_PS, rel=1e-9)
    assert eye.narrowing_ps(89.0, 50.5, 50.0) == pytest.approx(2.8 * DEGREE_PS, rel=1e-9)


def test_closure_adds_the_random_part():
    total, percent = eye.closure(1.0, 0.3)
    assert total == pytest.approx(1.0 + 14.07 * 0.3)
    assert percent == pytest.approx(100 * total / 39.0625)


@pytest.mark.parametrize("values", [(math.nan, 50, 50), (90, "50", 50), (200, 50, 50), (90, 80, 50)])
def test_unusable_edges_fail(values):
    with pytest.raises(EyeError):
        eye.slot_widths_deg(*values)


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def three_corners(first, second):
    return {"tt_sample_1": log(*first), "tt_sample_2": log(*second),
            "ss_sample_1": log(90.2, 50.0, 50.0), "ff_sample_1": log(90.0, 50.1, 50.0)}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_sample_is_picked_in_either_order(tmp_path, order):
    small, large = (90.3, 50.0, 50.0), (89.0, 50.5, 50.0)
    pair = (small, large) if order == 0 else (large, small)
    folder = run_folder(tmp_path, three_corners(*pair))
    lines = {line["corner"]: line for line in eye.table(folder, ["tt", "ss", "ff", "ss_bcs"])}
    assert lines["tt"]["where"] == f"sample {2 - order}"
    assert lines["tt"]["deterministic_ps"] == pytest.approx(2.8 * DEGREE_PS, rel=1e-9)
    assert lines["tt"]["jitter_ps"] == pytest.approx(0.25)
    assert lines["tt"]["total_ps"] == pytest.approx(2.8 * DEGREE_PS + 14.07 * 0.25)
    # no iq bench at ss_bcs: the worst sample of the three loop corners stands in
    assert lines["ss_bcs"]["where"].startswith("tt sample")
    assert lines["ss_bcs"]["deterministic_ps"] == pytest.approx(2.8 * DEGREE_PS, rel=1e-9)
    assert lines["ss_bcs"]["jitter_ps"] == pytest.approx(0.5)


def test_missing_duty_fails(tmp_path):
    samples = three_corners((90, 50, 50), (90, 50, 50))
    samples["tt_sample_2"] = "iq_trimmed_deg = 90.1\nduty_i_pct = 50.0\n"
    with pytest.raises(EyeError, match="duty_q_pct"):
        eye.table(run_folder(tmp_path, samples), ["tt"])


def test_garbled_figure_fails(tmp_path):
    samples = three_corners((90, 50, 50), (90, 50, 50))
    samples["ss_sample_1"] = log(90, 50, 50).replace("duty_i_pct = 50", "duty_i_pct = fifty")
    with pytest.raises(EyeError, match="not a number"):
        eye.table(run_folder(tmp_path, samples), ["tt"])


def test_missing_corner_or_jitter_fails(tmp_path):
    samples = three_corners((90, 50, 50), (90, 50, 50))
    del samples["ff_sample_1"]
    with pytest.raises(EyeError, match="ff"):
        eye.table(run_folder(tmp_path / "one", samples), ["tt"])
    with pytest.raises(EyeError, match="ff_wcs"):
        eye.table(run_folder(tmp_path / "two", three_corners((90, 50, 50), (90, 50, 50))), ["ff_wcs"])
    with pytest.raises(EyeError, match="values"):
        eye.table(run_folder(tmp_path / "three", three_corners((90, 50, 50), (90, 50, 50)), values=None), ["tt"])
