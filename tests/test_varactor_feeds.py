# ==============================================================================
# tests/test_varactor_feeds.py    varactor feed gains and frequency noise
# ==============================================================================

import math

import numpy as np
import pytest

from ricq import blocks
from ricq.model import linear, noise
from ricq.model.linear import ModelError

BOLTZMANN = 1.380649e-23


# ------------------------------------------------------------------------------
# Frequency noise through the loop
# ------------------------------------------------------------------------------

def weak_loop():
    # a loop this slow leaves the error transfer at one over the whole band
    return linear.Loop(1e-9, 10e3, 56e-12, 0.0, 1.0, 32, 200e6)


def test_known_density_and_gain_give_a_known_jitter():
    # 20 kOhm at 300 K and 30 MHz/V: S_phi = K^2 S_v / f^2, so the band
    # integrates to K^2 S_v (1/f1 - 1/f2)
    voltage = 4 * BOLTZMANN * 300 * 20e3
    gain = 30e6
    sweep = np.logspace(2, 10, 81)
    density = noise.varactor_feed_noise(sweep, np.full(sweep.size, gain ** 2 * voltage))
    found = noise.shaped(weak_loop(), {"feeds": ("frequency", density)}, noise.OFFSETS_HZ, 27.0)
    jitter = noise.integrated_jitter_s(noise.OFFSETS_HZ, found["feeds"], 6.4e9)
    expected = math.sqrt(gain ** 2 * voltage * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * 6.4e9)
    assert jitter == pytest.approx(expected, rel=2e-3)


def test_frequency_noise_is_high_passed_by_the_loop():
    loop = linear.Loop.sampled(320e-6, 10e3, 56e-12, 1.1e-12, 160e6, 32, 200e6)
    offsets = np.array([1e4, 1e8])
    found = noise.shaped(loop, {"feeds": ("frequency", 1.0)}, offsets)
    assert found["feeds"][0] < 1e-4 / offsets[0] ** 2
    assert found["feeds"][1] == pytest.approx(1 / offsets[1] ** 2, rel=0.05)


def test_feed_noise_follows_the_sweep_between_its_points():
    sweep = np.array([1e2, 1e6, 1e10])
    density = noise.varactor_feed_noise(sweep, np.array([1e4, 1.0, 1e-4]), np.array([1e4, 1e6, 1e8]))
    assert density == pytest.approx([1e2, 1.0, 1e-2], rel=1e-9)


@pytest.mark.parametrize("sweep, density", [
    (np.logspace(2, 10, 9), np.ones(8)),
    (np.logspace(2, 10, 9), np.array([1, 1, 1, -1, 1, 1, 1, 1, 1.0])),
    (np.logspace(2, 10, 9), np.array([1, 1, 1, np.nan, 1, 1, 1, 1, 1.0])),
    (np.logspace(10, 2, 9), np.ones(9)),
    (np.logspace(4, 10, 9), np.ones(9)),
])
def test_garbled_feed_noise_fails(sweep, density):
    with pytest.raises(ModelError):
        noise.varactor_feed_noise(sweep, density)


# ------------------------------------------------------------------------------
# Gains from the stepped runs
# ------------------------------------------------------------------------------

NODES = [node for step in blocks.FEED_STEPS for node in blocks.feed_nodes(*step)[0]]


def point(frequency, levels=None):
    found = {node: 0.6 for node in NODES}
    found.update(levels or {})
    return frequency, 0.6, found


def stepped_points(gains, step_v=blocks.FEED_STEP_V):
    base = 6.4e9
    points = {}
    for step, gain in gains.items():
        nodes = blocks.feed_nodes(*step)[0]
        points[step] = point(base + gain * step_v, {node: 0.6 + step_v for node in nodes})
    return point(base), points


def test_gains_of_known_steps_with_their_signs():
    gains = {step: (-1 if step[1] == "gate" else 1) * 10e6 * step[0] for step in blocks.FEED_STEPS}
    base, points = stepped_points(gains)
    found = blocks.feed_gains(base, points)
    for step, gain in gains.items():
        assert found[step] == pytest.approx(gain, rel=1e-6)


def test_gain_uses_the_step_that_was_read():
    gains = {step: 30e6 for step in blocks.FEED_STEPS}
    base, points = stepped_points(gains, step_v=0.02)
    found = blocks.feed_gains(base, points)
    assert found[1, "gate"] == pytest.approx(30e6, rel=1e-6)


def test_a_step_that_moves_another_terminal_fails():
    gains = {step: 30e6 for step in blocks.FEED_STEPS}
    base, points = stepped_points(gains)
    frequency, tank, levels = points[2, "gate"]
    levels = dict(levels, **{"xcore.ha3": 0.6 + blocks.FEED_STEP_V / 2})
    points[2, "gate"] = (frequency, tank, levels)
    with pytest.raises(blocks.BlockError):
        blocks.feed_gains(base, points)


def test_a_step_that_did_not_move_fails():
    gains = {step: 30e6 for step in blocks.FEED_STEPS}
    base, points = stepped_points(gains)
    points[1, "channel"] = point(6.4e9)
    with pytest.raises(blocks.BlockError):
        blocks.feed_gains(base, points)


def test_a_missing_step_fails():
    gains = {step: 30e6 for step in blocks.FEED_STEPS}
    base, points = stepped_points(gains)
    del points[3, "channel"]
    with pytest.raises(blocks.BlockError):
        blocks.feed_gains(base, points)


def test_unknown_terminal_fails():
    with pytest.raises(blocks.BlockError):
        blocks.feed_nodes(4, "gate")
    with pytest.raises(blocks.BlockError):
        blocks.feed_nodes(1, "bulk")
