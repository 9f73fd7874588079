# ==============================================================================
# tests/test_pfd_measure.py    pulse, skew and transfer figures of the PFD
# ==============================================================================

import numpy as np
import pytest

from ricq import pfd_measure
from ricq.measure import MeasureError

PS = 1e-12
TIME = np.arange(0, 4000) * PS


def trapezoid(rise, fall, ramp=40 * PS, high=1.2, time=TIME):
    """0 to high pulse, 50 % points at rise and fall, linear ramps."""
    up = np.clip((time - rise) / ramp + 0.5, 0, 1)
    down = np.clip((time - fall) / ramp + 0.5, 0, 1)
    return high * (up - down)


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def test_pulse_width_of_known_pulse():
    wave = trapezoid(1000 * PS, 1150 * PS)
    assert pfd_measure.pulse_width(TIME, wave, 0.6, 500 * PS, 1500 * PS) == pytest.approx(150 * PS, abs=0.01 * PS)


def test_pulse_width_needs_exactly_one_pulse():
    wave = trapezoid(1000 * PS, 1150 * PS) + trapezoid(1400 * PS, 1500 * PS)
    with pytest.raises(MeasureError):
        pfd_measure.pulse_width(TIME, wave, 0.6, 500 * PS, 2000 * PS)
    with pytest.raises(MeasureError):
        pfd_measure.pulse_width(TIME, wave, 0.6, 2000 * PS, 3000 * PS)


def test_pulse_that_never_falls_fails():
    wave = trapezoid(1000 * PS, 9000 * PS)
    with pytest.raises(MeasureError):
        pfd_measure.pulses(TIME, wave, 0.6, 0, 2000 * PS)


def test_high_share_of_known_duty():
    wave = sum(trapezoid(start * PS, (start + 300) * PS) for start in range(200, 3800, 1000))
    assert pfd_measure.high_share(TIME, wave, 0.6, 0, 3000 * PS) == pytest.approx(30.0, abs=0.05)
    assert pfd_measure.high_share(TIME, 1.2 - wave, 0.6, 0, 3000 * PS) == pytest.approx(70.0, abs=0.05)


def test_high_share_outside_data_fails():
    wave = trapezoid(1000 * PS, 1300 * PS)
    with pytest.raises(MeasureError):
        pfd_measure.high_share(TIME, wave, 0.6, 0, 5000 * PS)


def test_transitions_keep_edges_apart():
    wave = trapezoid(1000 * PS, 2000 * PS, ramp=100 * PS)
    sharp_fall = np.where(TIME > 1500 * PS, trapezoid(1000 * PS, 2000 * PS, ramp=50 * PS), wave)
    edges = pfd_measure.transitions(TIME, sharp_fall, 0.12, 1.08, 0, 3000 * PS)
    assert edges["rise"] == pytest.approx([80 * PS], abs=0.01 * PS)
    assert edges["fall"] == pytest.approx([40 * PS], abs=0.01 * PS)


def test_transition_short_of_the_rail_fails():
    wave = 0.8 * trapezoid(1000 * PS, 2000 * PS)
    with pytest.raises(MeasureError):
        pfd_measure.transitions(TIME, wave, 0.12, 1.08, 0, 3000 * PS)


# ------------------------------------------------------------------------------
# Complementary outputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [([3, -5], -5), ([-5, 3], -5), ([5, -3], 5), ([-3, 5], 5)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert pfd_measure.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        pfd_measure.worst([])


def test_crossing_skews_by_edge():
    true = trapezoid(1000 * PS, 1200 * PS)
    complement = 1.2 - trapezoid(1007 * PS, 1196 * PS)
    skews = pfd_measure.crossing_skews(TIME, true, complement, 0.6, 0, 3000 * PS, 50 * PS)
    assert skews["rise"] == pytest.approx([7 * PS], abs=0.01 * PS)
    assert skews["fall"] == pytest.approx([-4 * PS], abs=0.01 * PS)


def test_crossing_skews_without_complement_fails():
    true = trapezoid(1000 * PS, 1200 * PS)
    with pytest.raises(MeasureError):
        pfd_measure.crossing_skews(TIME, true, np.full_like(TIME, 1.2), 0.6, 0, 3000 * PS, 50 * PS)
    late = 1.2 - trapezoid(1300 * PS, 1500 * PS)
    with pytest.raises(MeasureError):
        pfd_measure.crossing_skews(TIME, true, late, 0.6, 0, 3000 * PS, 50 * PS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_idle_error_takes_largest_shortfall(order):
    true = trapezoid(1000 * PS, 1200 * PS)
    levels = np.array([1.1, 0.8])[list(order)]
    complement = np.where(TIME < 2000 * PS, levels[0], levels[1])
    moments = np.array([500, 1100, 3000]) * PS
    assert pfd_measure.idle_error(TIME, true, complement, 1.2, moments) == pytest.approx(0.4)


def test_idle_error_with_output_always_active_fails():
    true = np.full_like(TIME, 1.2)
    with pytest.raises(MeasureError):
        pfd_measure.idle_error(TIME, true, np.zeros_like(TIME), 1.2, np.array([500 * PS]))


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def test_line_fit_of_known_line():
    x = np.array([-250.0, -50.0, 0.0, 50.0, 250.0])
    y = 2.0 * x + 10.0
    y[1] -= 3.0
    gain, intercept, deviation = pfd_measure.line_fit(x, y)
    assert gain == pytest.approx(2.0, abs=0.01)
    assert intercept == pytest.approx(-5.0, abs=0.5)
    assert deviation == pytest.approx(-2.4, abs=0.1)


def test_line_fit_of_bad_input_fails():
    with pytest.raises(MeasureError):
        pfd_measure.line_fit([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasureError):
        pfd_measure.line_fit([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(MeasureError):
        pfd_measure.line_fit([0.0, 1.0, 2.0], [4.0, 4.0, 4.0])


# ------------------------------------------------------------------------------
# Detector and pump together
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
def test_charge_balance_of_known_line(order):
    icp = 320e-6
    offsets = np.array([-20e-12, 0.0, 20e-12])
    charges = icp * (offsets + 3e-12)
    found = pfd_measure.charge_balance(offsets[order], charges[order])
    assert found["gain"] == pytest.approx(icp, rel=1e-6)
    assert found["zero_charge"] == pytest.approx(icp * 3e-12, rel=1e-6)
    assert found["balance"] == pytest.approx(-3e-12, abs=1e-15)


def test_charge_balance_refuses_swapped_or_missing_points():
    offsets = np.array([-20e-12, 0.0, 20e-12])
    with pytest.raises(MeasureError):
        pfd_measure.charge_balance(offsets, -320e-6 * offsets)
    with pytest.raises(MeasureError):
        pfd_measure.charge_balance(offsets[:2], 320e-6 * offsets[:2])
    with pytest.raises(MeasureError):
        pfd_measure.charge_balance(offsets, [1e-15, np.nan, 2e-15])
    with pytest.raises(MeasureError):
        pfd_measure.charge_balance([0.0, 0.0, 0.0], [1e-15, 2e-15, 3e-15])
