# ==============================================================================
# tests/test_timedomain.py    edge-by-edge loop model on known answers
# ==============================================================================

import dataclasses
import math

import numpy as np
import pytest

from ricq.model.parameters import LoopParameters
from ricq.model.timedomain import ModelError, current_offset, response, step_response

PLAN = LoopParameters(icp_up_a=320e-6, icp_dn_a=320e-6, r_ohm=10e3, c1_f=56e-12, c2_f=1.1e-12,
                      kvco_hz_per_v=160e6, reset_delay_s=150e-12)
PERIOD = 5e-9


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency_error", [6.4e6, -3.2e6])
def test_open_loop_drifts_by_the_frequency_error(frequency_error):
    idle = dataclasses.replace(PLAN, icp_up_a=0.0, icp_dn_a=0.0)
    trajectory = response(idle, 40e-12, 8, frequency_error_hz=frequency_error)
    cycles = np.arange(len(trajectory.offsets))
    # fb edge m falls at 40 ps + m / (f_ref + df / N)
    expected = 40e-12 + cycles / (200e6 + frequency_error / 32) - cycles * PERIOD
    assert trajectory.offsets == pytest.approx(expected, abs=1e-15)
    # 6.4 MHz fast puts fb 5 ps earlier every cycle
    assert trajectory.offsets[1] - trajectory.offsets[0] == pytest.approx(-5e-12 * frequency_error / 6.4e6, rel=1e-3)
    assert trajectory.vctrl == pytest.approx(PLAN.vctrl_lock_v + frequency_error / 160e6)


def test_first_cycle_of_a_small_phase_step():
    error = 1e-12
    trajectory = response(PLAN, error, 2)
    charge = 320e-6 * error
    total = 56e-12 + 1.1e-12
    tau = 10e3 * 56e-12 * 1.1e-12 / total
    area = charge * (PERIOD / total + (1 / 1.1e-12 - 1 / total) * tau * (1 - math.exp(-PERIOD / tau)))
    expected = error - 160e6 / 32 * area * PERIOD
    assert trajectory.offsets[0] == pytest.approx(error, abs=1e-17)
    assert trajectory.offsets[1] == pytest.approx(expected, rel=0.01)
    # About 3 % of the error goes in the first cycle
    assert 0.95 < trajectory.offsets[1] / error < 0.99


def test_unequal_currents_lock_with_an_offset():
    # At rest a weak UP needs a late fb, so that its pulse carries the
    # extra DN charge of each reset
    weak_up = dataclasses.replace(PLAN, icp_up_a=300e-6)
    trajectory = response(weak_up, 0.0, 400)
    assert trajectory.offsets[-1] == pytest.approx(150e-12 * 20e-6 / 300e-6, abs=0.05e-12)
    weak_dn = dataclasses.replace(PLAN, icp_dn_a=300e-6)
    trajectory = response(weak_dn, 0.0, 400)
    assert trajectory.offsets[-1] == pytest.approx(-150e-12 * 20e-6 / 300e-6, abs=0.05e-12)


def test_current_offset_in_both_orders():
    assert current_offset(dataclasses.replace(PLAN, icp_up_a=300e-6)) == pytest.approx(10e-12)
    assert current_offset(dataclasses.replace(PLAN, icp_dn_a=300e-6)) == pytest.approx(-10e-12)


def test_lock_offset_moves_the_settled_offset():
    shifted = dataclasses.replace(PLAN, lock_offset_s=-8e-12)
    trajectory = response(shifted, 30e-12, 400)
    assert trajectory.offsets[0] == pytest.approx(30e-12, abs=0.5e-12)
    assert trajectory.offsets[-1] == pytest.approx(-8e-12, abs=0.3e-12)
    at_rest = response(shifted, -8e-12, 10)
    assert at_rest.offsets == pytest.approx(np.full(11, -8e-12), abs=0.01e-12)


# ------------------------------------------------------------------------------
# Sign of the correction
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error", [30e-12, -30e-12])
def test_the_loop_corrects_towards_zero(error):
    trajectory = response(PLAN, error, 10)
    assert 0.0 < trajectory.offsets[10] / error < 0.8
    assert np.sign(trajectory.vctrl[5] - PLAN.vctrl_lock_v) == np.sign(error)


def test_step_response_is_the_odd_part():
    edges, half = step_response(PLAN, 30e-12, 10)
    assert half[0] == pytest.approx(30e-12, abs=0.1e-12)
    assert np.all(np.diff(half[:8]) < 0)
    assert len(edges) == 11


def test_a_slow_feed_delays_the_correction():
    fast = response(PLAN, 250e-12, 8)
    slow = response(PLAN, 250e-12, 8, feed=(3.3e3, 1.4e-12))
    assert slow.offsets[4] > fast.offsets[4] + 10e-12


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [{"division": 0}, {"division": 31.5}, {"c1_f": -56e-12}, {"r_ohm": 0.0},
                                    {"kvco_hz_per_v": math.nan}, {"reset_delay_s": 3e-9}])
def test_unusable_parameters_raise(change):
    with pytest.raises(ModelError):
        response(dataclasses.replace(PLAN, **change), 30e-12, 4)


def test_a_start_beyond_half_a_period_raises():
    with pytest.raises(ModelError):
        response(PLAN, 2.6e-9, 4)


def test_a_bad_feed_raises():
    with pytest.raises(ModelError):
        response(PLAN, 30e-12, 4, feed=(0.0, 1e-12))
