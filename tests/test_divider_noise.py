# ==============================================================================
# tests/test_divider_noise.py    divider stage noise on known answers
# ==============================================================================

import math

import numpy as np
import pytest

from ricq import divider_noise
from ricq.divider_noise import DividerNoiseError
from ricq.model import noise
from ricq.model.linear import ModelError
from ricq.spice import CIRCUITS

FREQUENCIES = np.logspace(3, 8, 51)
REFERENCE = 200e6
PERIOD = 1 / REFERENCE
CELLS = ("ricq_div2_cml", "ricq_cml2cmos", "ricq_div2_tspc", "ricq_pfd")


def chain():
    cells = "".join((CIRCUITS / f"{cell}.sp").read_text() for cell in CELLS)
    return divider_noise.stages((CIRCUITS / "ricq_divider.sp").read_text(), cells)


# ------------------------------------------------------------------------------
# Slow edge noise from sensitivities
# ------------------------------------------------------------------------------

def test_known_sensitivity_and_density_give_known_jitter():
    # 1e-22 A^2/Hz through 2 ps/uA from 1 kHz to 100 MHz: 4e-34 s^2/Hz over 1e8 Hz, so 200 fs
    density = {"xa": np.full(FREQUENCIES.size, 1e-22)}
    transfer = {"xa": np.full(FREQUENCIES.size, 2e-6)}
    timing = noise.slow_edge_density(FREQUENCIES, density, transfer)
    _, white, slow = noise.stage_edge_noise(FREQUENCIES, timing, 0.0, REFERENCE)
    assert slow == pytest.approx(200e-15, rel=1e-3)
    assert white == 0.0


def test_independent_devices_add_in_power():
    density = {"xa": np.full(FREQUENCIES.size, 1e-22), "xb": np.full(FREQUENCIES.size, 4e-22)}
    transfer = {"xa": np.full(FREQUENCIES.size, 2e-6), "xb": np.full(FREQUENCIES.size, 1e-6)}
    timing = noise.slow_edge_density(FREQUENCIES, density, transfer)
    assert timing == pytest.approx(np.full(FREQUENCIES.size, 8e-34))


def test_white_part_folds_into_a_floor():
    timing = np.zeros(FREQUENCIES.size)
    offsets = np.array([1e4, 1e6])
    density, white, slow = noise.stage_edge_noise(FREQUENCIES, timing, (300e-15) ** 2, REFERENCE, offsets)
    assert white == pytest.approx(300e-15)
    assert slow == 0.0
    assert density == pytest.approx((2 * math.pi * REFERENCE) ** 2 * 2 * (300e-15) ** 2 / REFERENCE)


@pytest.mark.parametrize("density, transfer, message", [
    ({"xa": np.full(FREQUENCIES.size, 1e-22)}, {"xb": np.full(FREQUENCIES.size, 1e-6)}, "without both"),
    ({"xa": np.full(FREQUENCIES.size - 1, 1e-22)}, {"xa": np.full(FREQUENCIES.size, 1e-6)}, "does not match"),
    ({"xa": np.full(FREQUENCIES.size, -1e-22)}, {"xa": np.full(FREQUENCIES.size, 1e-6)}, "negative"),
    ({}, {}, "at least one"),
])
def test_garbled_slow_inputs_fail(density, transfer, message):
    with pytest.raises(ModelError, match=message):
        noise.slow_edge_density(FREQUENCIES, density, transfer)


def test_slow_noise_short_of_half_the_reference_fails():
    with pytest.raises(ModelError):
        noise.stage_edge_noise(FREQUENCIES[:30], np.zeros(30), 0.0, REFERENCE)


# ------------------------------------------------------------------------------
# White part frozen at a crossing
# ------------------------------------------------------------------------------

def test_frozen_white_variance_refers_through_the_gain_up_to_unity():
    frequencies = np.logspace(3, 10, 701)
    output = np.full(frequencies.size, 1e-16)
    gain = np.where(frequencies <= 1e9, 4.0, 0.25)
    variance = noise.frozen_white_variance(frequencies, output, gain, 1e9, REFERENCE)
    assert math.sqrt(variance) == pytest.approx(math.sqrt(1e-16 / 4 * (1e9 - 1e8)) / 1e9, rel=1e-3)


def test_output_white_variance_over_the_output_slew():
    frequencies = np.logspace(3, 10, 701)
    variance = noise.output_white_variance(frequencies, np.full(frequencies.size, 1e-16), 2e9, REFERENCE)
    assert math.sqrt(variance) == pytest.approx(math.sqrt(1e-16 * (1e10 - 1e8)) / 2e9, rel=1e-3)


def test_frozen_stage_that_never_amplifies_fails():
    frequencies = np.logspace(3, 10, 71)
    with pytest.raises(ModelError, match="amplify"):
        noise.frozen_white_variance(frequencies, np.full(71, 1e-16), np.full(71, 0.5), 1e9, REFERENCE)


# ------------------------------------------------------------------------------
# Step responses
# ------------------------------------------------------------------------------

def test_responses_undo_the_previous_steps_tail():
    amps = 1e-6
    first = np.array([0.6, 0.99, 1.0]) * 2e-12
    second = np.array([0.3, 0.995, 1.0]) * -1e-12
    # the second net switches on as the first switches off
    observed = [first, second + first[-1] - first]
    units = divider_noise.responses(observed, amps, 0.02, [10e-15, 10e-15])
    assert units[0] == pytest.approx(first / amps)
    assert units[1] == pytest.approx(second / amps)


def test_unsettled_hold_fails():
    with pytest.raises(DividerNoiseError, match="still move"):
        divider_noise.responses([np.array([0.5e-12, 0.8e-12, 0.9e-12])], 1e-6, 0.02, [10e-15])


def test_small_movement_of_a_quiet_net_passes_on_its_floor():
    row = np.array([0.5e-12, 0.8e-12, 0.9e-12])
    units = divider_noise.responses([row], 1e-6, 0.02, [150e-15])
    assert units[0] == pytest.approx(row / 1e-6)


def test_transfer_of_a_settled_step_is_flat():
    unit = np.array([2e-6, 2e-6, 2e-6])
    found = divider_noise.transfer(unit, FREQUENCIES, PERIOD)
    assert np.abs(found) == pytest.approx(np.full(FREQUENCIES.size, 2e-6))


def test_transfer_of_a_slow_response_falls_to_its_first_edge():
    # 4.8 at the first edge settling to 2.07: the transform runs from 2.07 at low offsets
    unit = np.array([4.8e-6, 2.07e-6, 2.07e-6])
    found = np.abs(divider_noise.transfer(unit, np.array([1e3, 0.5 / PERIOD]), PERIOD))
    assert found[0] == pytest.approx(2.07e-6, rel=1e-4)
    assert found[1] == pytest.approx(4.8e-6 + (4.8e-6 - 2.07e-6), rel=1e-4)


def test_transfer_beyond_half_the_edge_rate_fails():
    with pytest.raises(DividerNoiseError):
        divider_noise.transfer(np.ones(3), np.array([0.6 / PERIOD]), PERIOD)


def test_baseline_fits_periodic_edges_and_rejects_another_period():
    edges = 3e-9 + np.arange(10) * PERIOD
    reference, residual = divider_noise.baseline(edges, PERIOD, [(0, 20e-9), (30e-9, 60e-9)])
    assert residual < 1e-18
    assert reference(edges[5] + 1e-12) == pytest.approx(edges[5], abs=1e-18)
    with pytest.raises(DividerNoiseError):
        divider_noise.baseline(3e-9 + np.arange(10) * PERIOD * 1.01, PERIOD, [(0, 60e-9)])


def test_cycle_density_is_the_squared_mean_root():
    rows = np.array([[1.0, 4.0], [9.0, 16.0]])
    assert divider_noise.cycle_density(rows) == pytest.approx([4.0, 9.0])
    with pytest.raises(DividerNoiseError):
        divider_noise.cycle_density(np.array([[1.0, -4.0]]))


# ------------------------------------------------------------------------------
# Devices read from the circuits
# ------------------------------------------------------------------------------

def test_every_stage_from_the_oscillator_to_the_pfd():
    stages = chain()
    assert [stage["label"] for stage in stages] == ["cml1", "cml2", "cml3", "conv", "tspc1", "tspc2", "pfd"]
    assert stages[0]["inputs"] == ["in_p", "in_n"] and stages[-2]["outputs"] == ["fb"]
    assert stages[-1]["inputs"] == ["fb"] and stages[-1]["outputs"] == ["dn"]
    for stage in stages:
        assert stage["devices"]


def test_pfd_stage_holds_the_fb_gate_and_not_the_reference_side():
    pfd = chain()[-1]
    gates = {device["gate"] for device in pfd["devices"]}
    nets = {net for device in pfd["devices"] for net in device["pair"]}
    assert "fb" in gates and "dn" in nets
    assert "ref" not in gates and not nets & {"pulse_up", "up", "up_x"}


def test_device_transfer_is_the_difference_of_its_nets():
    stages = chain()
    nets = divider_noise.step_nets(stages)
    transfers = {net["name"]: np.array([1e-6 + 0j]) for net in nets}
    transfers["xdiv1.mt"] = np.array([3e-6 + 0j])
    found = divider_noise.device_transfers(stages, nets, transfers)
    # the tail's noise flows between mt and ground, the clock pair's between md and mt
    assert found["div1.xmt"] == pytest.approx([3e-6])
    assert found["div1.xmc_d"] == pytest.approx([2e-6])
    del transfers["xdiv1.mt"]
    with pytest.raises(DividerNoiseError, match="no step"):
        divider_noise.device_transfers(stages, nets, transfers)


def test_a_shared_net_is_stepped_once():
    names = [net["name"] for net in divider_noise.step_nets(chain())]
    assert len(names) == len(set(names))
    assert "d1_p" in names and "fb" in names and "dn" in names


def test_missing_subcircuit_fails():
    with pytest.raises(DividerNoiseError, match="no subcircuit"):
        divider_noise.stages((CIRCUITS / "ricq_divider.sp").read_text(), "")


def test_parameters_are_bound_to_the_instance():
    words = divider_noise.bound_words(["xr", "a", "b", "vss", "rppd", "l={5.1u*ratio}"], {"ratio": "4"})
    assert words[-1] == "l={5.1u*(4)}"
