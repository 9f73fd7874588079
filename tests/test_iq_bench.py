# ==============================================================================
# tests/test_iq_bench.py    iq bench figures and settling fit on known waves
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import iq_bench                                               # noqa: E402
import iq_settling                                            # noqa: E402
from ricq.measure import MeasureError                          # noqa: E402
from ricq.spice import SimulationError                         # noqa: E402

# Off the 6.4 GHz that the bench names, so that an assumed ripple shows
CLOCK = 6.25e9


def running_wave(amplitude, tau, stop=30e-9, duty_offset=0.0):
    """Buffer outputs at CLOCK and a detector settling from amplitude at time zero, under its ripple."""
    time = np.linspace(0.0, stop, 300001)
    angle = 2 * np.pi * CLOCK * time
    ripple = 2e-3 * np.sin(2 * angle + 0.4) + 0.8e-3 * np.cos(4 * angle)
    detector = 3e-3 + amplitude * np.exp(-time / tau) + ripple
    swing = 0.2 * np.sin(angle)
    quadrature = 0.2 * np.sin(angle - math.pi / 2)
    return {
        "time": time,
        "v(clk_ip)": 0.9 + duty_offset / 2 + swing, "v(clk_in)": 0.9 - duty_offset / 2 - swing,
        "v(clk_qp)": 0.9 + quadrature, "v(clk_qn)": 0.9 - quadrature,
        "v(det_p)": 0.6 + detector / 2, "v(det_n)": 0.6 - detector / 2,
    }


# ------------------------------------------------------------------------------
# Detector before a decision
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [20e-3, -20e-3])
def test_detector_residual_from_the_measured_ripple(amplitude):
    wave = running_wave(amplitude, iq_bench.TAIL)
    detector = wave["v(det_p)"] - wave["v(det_n)"]
    instant = 5 * iq_bench.TAIL
    mean, left, period = iq_bench.detector_before(wave, detector, instant)
    end = instant - iq_bench.GUARD
    assert period == pytest.approx(0.5 / CLOCK, rel=1e-4)
    assert left == pytest.approx(amplitude * math.exp(-end / iq_bench.TAIL), rel=0.02)
    window = iq_bench.WINDOW_PERIODS * period
    expected = 3e-3 + amplitude * iq_bench.TAIL / window * (math.exp(-(end - window) / iq_bench.TAIL)
                                                           - math.exp(-end / iq_bench.TAIL))
    assert mean == pytest.approx(expected, abs=2e-6)


def test_residual_windows_follow_the_code_change():
    # 6 windows of 12 ripple periods at 6.4 GHz, 5 % longer for a slow clock
    assert iq_bench.residual_span() == pytest.approx(1.05 * 72 / 12.8e9, rel=1e-9)
    assert iq_bench.residual_span() < iq_bench.SPACING - iq_bench.READ - iq_bench.GUARD


def test_detector_without_a_clock_fails():
    wave = running_wave(0.5e-3, iq_bench.TAIL)
    wave["v(clk_in)"] = wave["v(clk_ip)"]
    with pytest.raises(MeasureError):
        iq_bench.detector_before(wave, wave["v(det_p)"] - wave["v(det_n)"], 25e-9)


def test_duty_of_each_buffer_at_its_crossings():
    # 20 mV between the I outputs' means, against 0.4 V of differential peak
    wave = running_wave(0.0, iq_bench.TAIL, duty_offset=0.02)
    duties = iq_bench.duty_before(wave, 25e-9)
    assert duties["i"] == pytest.approx(50.0 + 100.0 * math.asin(0.05) / math.pi, abs=0.05)
    assert duties["q"] == pytest.approx(50.0, abs=0.05)


def test_duty_past_the_run_fails():
    wave = running_wave(0.0, iq_bench.TAIL, stop=5e-9)
    with pytest.raises(MeasureError):
        iq_bench.duty_before(wave, 5e-9)


# ------------------------------------------------------------------------------
# Settling characterisation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [0.3e-3, -0.3e-3])
def test_slow_tail_fit(amplitude):
    times = np.arange(0.0, 150e-9, 1e-9)
    means = 15e-3 + amplitude * np.exp(-times / 41e-9) + 5e-3 * np.exp(-times / 1.4e-9)
    settled, found, tau, spread = iq_settling.slow_tail(times, means, 30e-9)
    assert settled == pytest.approx(15e-3, abs=1e-7)
    assert found == pytest.approx(amplitude * np.exp(-30 / 41), rel=0.01)
    assert tau == pytest.approx(41e-9, rel=0.01)
    assert spread < 1e-7


@pytest.mark.parametrize("amplitude", [5e-3, -5e-3])
def test_slow_tail_refuses_a_fast_decay(amplitude):
    # A decay of 1.8 ns fitted from 30 ns leaves a few nanovolts there; it
    # once printed as a tail of 37.7 V at time zero
    times = np.arange(0.0, 150e-9, 1e-9)
    means = 15e-3 + amplitude * np.exp(-times / 1.8e-9) + 0.5e-6 * np.sin(times / 3e-9)
    with pytest.raises(MeasureError):
        iq_settling.slow_tail(times, means, 30e-9)
    level, _ = iq_settling.flat_level(times, means, 30e-9)
    assert level == pytest.approx(15e-3, abs=1e-6)


def test_slow_tail_needs_a_tail():
    times = np.arange(0.0, 150e-9, 1e-9)
    with pytest.raises(MeasureError):
        iq_settling.slow_tail(times, np.full(times.size, 1e-3), 30e-9)
    with pytest.raises(MeasureError):
        iq_settling.slow_tail(times[:35], np.exp(-times[:35] / 40e-9), 30e-9)


def test_flat_level_without_a_tail():
    times = np.arange(0.0, 150e-9, 1e-9)
    wiggle = 2e-6 * np.sin(times / 3e-9)
    level, spread = iq_settling.flat_level(times, 15e-3 + wiggle, 30e-9)
    assert level == pytest.approx(15e-3 + np.mean(wiggle[times >= 30e-9]), abs=1e-12)
    assert spread == pytest.approx(np.std(wiggle[times >= 30e-9]), rel=1e-6)


@pytest.mark.parametrize("amplitude", [20e-6, -20e-6])
def test_flat_level_refuses_a_tail(amplitude):
    times = np.arange(0.0, 150e-9, 1e-9)
    with pytest.raises(MeasureError):
        iq_settling.flat_level(times, 15e-3 + amplitude * np.exp(-times / 40e-9), 30e-9)
    with pytest.raises(MeasureError):
        iq_settling.flat_level(times[:35], np.full(35, 15e-3), 30e-9)
    broken = np.full(times.size, 15e-3)
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        iq_settling.flat_level(times, broken, 30e-9)


def test_pattern_drives_code_swap_and_chop():
    text, decisions = iq_settling.pattern_controls(1.2, 100e-9, 50e-9, ((24, 0), (8, 1)))
    assert decisions == pytest.approx([100e-9, 150e-9])
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert lines["vpat_trim4"].endswith("pwl(0 1.2 1.525000e-07 1.2 1.525500e-07 0)")
    assert lines["vpat_trim3"].endswith("pwl(0 0 1.025000e-07 0 1.025500e-07 1.2)")
    assert lines["vpat_comp_swap"].endswith("pwl(0 0 1.525000e-07 0 1.525500e-07 1.2)")
    assert lines["vpat_det_chop"].split(" ", 1)[1] == lines["vpat_comp_swap"].split(" ", 1)[1]


@pytest.mark.parametrize("text", ["24/0,8", "24/2", "32/0", "", "a/b"])
def test_jumps_refuse_garbled_text(text):
    with pytest.raises(SimulationError):
        iq_settling.jumps(text)
    assert iq_settling.jumps("24/0,8/1") == ((24, 0), (8, 1))
