# ==============================================================================
# tests/test_pushing_bench.py    supply pushing arithmetic on known answers
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pushing_bench                                           # noqa: E402
from ricq.model import linear, noise                           # noqa: E402

CASES = ROOT / "tests" / "cases" / "pushing"
CARRIER = 6.4e9


def weak_loop():
    # a loop this slow leaves the error transfer at one over the whole band
    return linear.Loop(1e-9, 10e3, 56e-12, 0.0, 1.0, 32, 200e6)


def test_pushing_from_a_known_step():
    assert pushing_bench.pushing_hz_per_v(6.399e9, 6.401e9, 0.02) == pytest.approx(50e6)


def test_pushing_keeps_its_sign():
    assert pushing_bench.pushing_hz_per_v(6.401e9, 6.399e9, 0.02) == pytest.approx(-50e6)


@pytest.mark.parametrize("low, high, step", [(6.4e9, float("nan"), 0.02), (6.4e9, 6.4e9, 0.0),
                                             (-1.0, 6.4e9, 0.02), (6.4e9, "6.4e9", 0.02)])
def test_garbled_pushing_fails(low, high, step):
    with pytest.raises(pushing_bench.PushingError):
        pushing_bench.pushing_hz_per_v(low, high, step)


def test_known_pushing_and_noise_give_a_known_jitter():
    # 100 MHz/V and 1 mV rms white to 100 MHz: S_phi = K^2 S_v / f^2, which
    # the band integrates to K^2 S_v (1/f1 - 1/f2)
    density = 1e-3 ** 2 / 100e6
    expected = math.sqrt(100e6 ** 2 * density * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * CARRIER)
    found = pushing_bench.supply_jitter_s(weak_loop(), 100e6, CARRIER)
    assert found == pytest.approx(expected, rel=2e-3)


def test_jitter_scales_with_pushing_and_noise_alike():
    loop = pushing_bench.record_loop(pushing_bench.record_figures((CASES / "model_good.txt").read_text()))
    base = pushing_bench.supply_jitter_s(loop, 100e6, CARRIER)
    assert pushing_bench.supply_jitter_s(loop, -200e6, CARRIER) == pytest.approx(2 * base, rel=1e-9)
    assert pushing_bench.supply_jitter_s(loop, 100e6, CARRIER, noise_rms_v=2e-3) == pytest.approx(2 * base,
                                                                                                  rel=1e-9)


def test_the_loop_takes_out_the_slow_part():
    loop = pushing_bench.record_loop(pushing_bench.record_figures((CASES / "model_good.txt").read_text()))
    assert pushing_bench.supply_jitter_s(loop, 100e6, CARRIER) < 0.5 * pushing_bench.supply_jitter_s(
        weak_loop(), 100e6, CARRIER)


def test_record_gives_the_model_bench_loop():
    figures = pushing_bench.record_figures((CASES / "model_good.txt").read_text())
    loop = pushing_bench.record_loop(figures)
    expected = linear.Loop.sampled(320e-6, 10e3, 56e-12, 1.1e-12, 160e6, 32, 200e6, 0.0, 3.34e3, 2.26e-12)
    offsets = np.logspace(4, 8, 9)
    assert np.allclose(loop.error_transfer(offsets), expected.error_transfer(offsets), rtol=1e-9)
    assert figures["lock_band[200]"] == 8 and figures["lock_vctrl_v[200]"] == 0.6


@pytest.mark.parametrize("case", ["model_garbled.txt", "model_missing.txt", "model_repeat.txt", "model_nan.txt"])
def test_bad_record_fails(case):
    with pytest.raises(pushing_bench.PushingError):
        pushing_bench.record_figures((CASES / case).read_text())


def test_supply_noise_band_is_white_to_its_top():
    assert noise.OFFSETS_HZ[0] <= noise.JITTER_BAND_HZ[0] and noise.JITTER_BAND_HZ[1] <= noise.OFFSETS_HZ[-1]
    narrow = pushing_bench.supply_jitter_s(weak_loop(), 100e6, CARRIER, noise_band_hz=1e6)
    # the same 1 mV in a hundredth of the band: density x100, and only offsets to 1 MHz
    expected = math.sqrt(100e6 ** 2 * 1e-6 / 1e6 * (1 / 10e3 - 1 / 1e6)) / (2 * math.pi * CARRIER)
    assert narrow == pytest.approx(expected, rel=5e-3)
