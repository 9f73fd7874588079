# ==============================================================================
# tests/test_jitter_measure.py    edge jitter against a noiseless twin
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

from ricq.jitter_measure import deviations, rms_jitter, step_sensitivity
from ricq.measure import MeasureError, crossings, load_wrdata, window

PERIOD = 1.25e-9
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def clock_edges(count, jitter, seed):
    clean = 3e-9 + PERIOD * np.arange(count)
    noisy = clean + np.random.default_rng(seed).normal(0.0, jitter, count)
    return noisy, clean


# ------------------------------------------------------------------------------
# RMS jitter
# ------------------------------------------------------------------------------

def test_known_jitter_comes_back():
    noisy, clean = clock_edges(4000, 1.0e-12, 1)
    found = rms_jitter(deviations(noisy, clean, PERIOD / 4))
    assert found["rms_s"] == pytest.approx(1.0e-12, rel=0.04)
    assert found["error_s"] == pytest.approx(1.0e-12 / math.sqrt(8000), rel=0.1)
    assert found["count"] == 4000


def test_twice_the_jitter_shows():
    small = rms_jitter(deviations(*clock_edges(2000, 0.5e-12, 2), PERIOD / 4))["rms_s"]
    large = rms_jitter(deviations(*clock_edges(2000, 1.0e-12, 3), PERIOD / 4))["rms_s"]
    assert large / small == pytest.approx(2.0, rel=0.1)


def test_constant_offset_is_not_jitter():
    noisy, clean = clock_edges(500, 0.3e-12, 4)
    found = rms_jitter(deviations(noisy + 5e-12, clean, PERIOD / 4))
    assert found["rms_s"] == pytest.approx(0.3e-12, rel=0.1)
    assert found["mean_s"] == pytest.approx(5e-12, abs=0.1e-12)


def test_correlated_edges_widen_the_error():
    noisy, clean = clock_edges(2000, 1e-12, 5)
    slow = clean + np.repeat(np.random.default_rng(6).normal(0.0, 1e-12, 200), 10)
    independent = rms_jitter(deviations(noisy, clean, PERIOD / 4))
    correlated = rms_jitter(deviations(slow, clean, PERIOD / 4))
    assert correlated["correlation"] > 0.8
    assert correlated["error_s"] > 4 * independent["error_s"]


def test_edges_from_a_waveform():
    # a sine whose zero crossings carry a known jitter, read back through crossings
    wave = load_wrdata(CASES / "jitter_clock.txt")
    time = wave["time"]
    found = window(crossings(time, wave["v(noisy)"], 0.0), PERIOD / 2, time[-1] - PERIOD / 2)
    reference = window(crossings(time, wave["v(clean)"], 0.0), PERIOD / 2, time[-1] - PERIOD / 2)
    assert rms_jitter(deviations(found, reference, PERIOD / 4))["rms_s"] == pytest.approx(2e-12, rel=0.2)


# ------------------------------------------------------------------------------
# Garbled and missing edges
# ------------------------------------------------------------------------------

def test_a_lost_edge_fails():
    noisy, clean = clock_edges(100, 1e-12, 7)
    with pytest.raises(MeasureError, match="noisy edges against"):
        deviations(np.delete(noisy, 40), clean, PERIOD / 4)


def test_an_edge_out_of_place_fails():
    noisy, clean = clock_edges(100, 1e-12, 8)
    noisy[10] += PERIOD / 2
    with pytest.raises(MeasureError):
        deviations(noisy, clean, PERIOD / 4)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, np.nan, 3e-9], [3e-9, 2e-9, 1e-9]])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        deviations(edges, [1e-9, 2e-9, 3e-9], PERIOD / 4)


def test_too_few_deviations_fail():
    with pytest.raises(MeasureError):
        rms_jitter(np.zeros(5))


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        load_wrdata(CASES / "jitter_garbled.txt")


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def test_step_response_gives_dc_and_fast_transfer():
    # edges move 2 ps at once and 1 ps more with a time constant of 10 periods
    edges = 1e-9 + PERIOD * np.arange(200)
    after = np.arange(200) - 20
    shift = np.where(after >= 0, 2e-12 + 1e-12 * (1 - np.exp(-np.maximum(after, 0) / 10)), 0.0)
    transfer, settled = step_sensitivity(shift, edges, edges[20] - 1e-12, PERIOD, [0.0, 0.4 / PERIOD])
    assert transfer[0] == pytest.approx(3e-12, rel=0.01)
    assert 1.9e-12 < transfer[1] < 2.2e-12
    assert settled[0] == pytest.approx(2e-12)


def test_sign_does_not_change_the_magnitude():
    edges = 1e-9 + PERIOD * np.arange(60)
    shift = np.where(np.arange(60) >= 10, 1e-12, 0.0)
    up, _ = step_sensitivity(shift, edges, edges[10] - 1e-12, PERIOD, [1e6])
    down, _ = step_sensitivity(-shift, edges, edges[10] - 1e-12, PERIOD, [1e6])
    assert up[0] == pytest.approx(down[0])


def test_a_shift_before_the_step_fails():
    edges = 1e-9 + PERIOD * np.arange(60)
    shift = np.full(60, 1e-12)
    with pytest.raises(MeasureError, match="before the step"):
        step_sensitivity(shift, edges, edges[10] - 1e-12, PERIOD, [1e6])


def test_a_frequency_past_half_the_edge_rate_fails():
    edges = 1e-9 + PERIOD * np.arange(60)
    with pytest.raises(MeasureError):
        step_sensitivity(np.zeros(60), edges, edges[10] - 1e-12, PERIOD, [0.6 / PERIOD])


# ------------------------------------------------------------------------------
# Noise sources of the converter bench
# ------------------------------------------------------------------------------

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import converter_jitter                                       # noqa: E402

BODY = """
xcc     in_n  a     cap_cmim w=8.2u l=8.2u          $ no noise source
xrf     y     a     vss rppd w=0.5u l=48u b=0
xna     y     a     vss   vss sg13_lv_nmos w=1u l=0.13u ng=1
xpa     y     a     vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1
cwout   out   vss 2f
"""


def test_every_transistor_and_resistor_gets_a_source():
    devices = converter_jitter.noisy_devices(BODY)
    assert [device["name"] for device in devices] == ["xrf", "xna", "xpa"]
    assert [device["pair"] for device in devices] == [("y", "a"), ("y", "vss"), ("y", "vdd")]


def test_a_body_without_devices_fails():
    with pytest.raises(MeasureError):
        converter_jitter.noisy_devices("cwout out vss 2f\n")


def test_held_samples_carry_the_density():
    # 4 kT / R of 25 kOhm at 27 C over 5 ps samples
    density = 4 * 1.380649e-23 * 300.15 / 25e3
    wave = converter_jitter.noise_waves([{"name": "xrf"}], {"xrf": density}, 1.0)["xrf"]
    sigma = float(wave.split()[3])
    assert sigma ** 2 * 2 * converter_jitter.NOISE_STEP == pytest.approx(density, rel=1e-4)
    assert "trrandom(2 5e-12" in wave


def test_fourier_source_rebuilds_a_square_wave():
    samples = converter_jitter.SAMPLES
    values = np.where(np.arange(samples) < samples // 2, 1.0, 0.6)
    spectrum = np.fft.rfft(values) / samples
    spectrum[1:] *= 2
    text = converter_jitter.fourier_source(spectrum[:4])
    assert text.startswith("v = 0.800000")
    # the fundamental of a 0.4 V square wave is 2/pi times its swing, as a sine
    assert "+0.254" in text.split("\n")[1]


# ------------------------------------------------------------------------------
# Third CML stage read from the divider
# ------------------------------------------------------------------------------

DIVIDER = """.subckt ricq_divider vdd vss en vbn_cml in_p in_n fb
xdiv2   vdd vss en vbn_cml d1_p d1_n d2_p d2_n ricq_div2_cml ratio=2
xdiv3   vdd vss en vbn_cml d2_p d2_n d3_p d3_n ricq_div2_cml ratio=2 hold=2   $ comment
.ends ricq_divider
"""


def test_third_stage_keeps_its_parameters(tmp_path):
    path = tmp_path / "divider.sp"
    path.write_text(DIVIDER)
    line = converter_jitter.third_stage(path)
    assert line == "xdiv3 vdd 0 en vbn_cml d2_p d2_n d3_p d3_n ricq_div2_cml ratio=2 hold=2"


def test_third_stage_of_another_ratio(tmp_path):
    path = tmp_path / "divider.sp"
    path.write_text(DIVIDER.replace("ratio=2 hold=2", "ratio=4"))
    assert converter_jitter.third_stage(path).endswith("ricq_div2_cml ratio=4")


@pytest.mark.parametrize("text", [DIVIDER.replace("xdiv3", "xdiv9"), DIVIDER.replace("d3_n ricq_div2_cml", "d3_n other")])
def test_a_divider_without_the_third_stage_fails(tmp_path, text):
    path = tmp_path / "divider.sp"
    path.write_text(text)
    with pytest.raises(MeasureError):
        converter_jitter.third_stage(path)


def test_a_missing_divider_fails(tmp_path):
    with pytest.raises(OSError):
        converter_jitter.third_stage(tmp_path / "none.sp")
