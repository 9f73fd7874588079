# ==============================================================================
# tests/test_iq_measure.py    known answers for the quadrature bench measurements
# ==============================================================================

import math

import numpy as np
import pytest

from ricq.iq_measure import (chopped_offset, clock_edges, comparator_bounds, decisions, detector_fit,
                             first_crossing_after, input_capacitance, kickback, level_at, loaded_code, misjudged,
                             peak_to_peak, phasor, quadrature_delay, ramp_threshold, ripple_period, search_failed,
                             settled_residual, settling_time, swap_figures, swap_trip_points, trial_codes,
                             trim_searches, window_means, worst)
from ricq.measure import MeasureError

FREQUENCY = 6.4e9


def sine_run(cycles=12, points=4000, jitter=False):
    time = np.linspace(0.0, cycles / FREQUENCY, points)
    if jitter:
        # Uneven steps, as the simulator writes them
        time = np.sort(np.concatenate([time, np.random.default_rng(1).uniform(0, time[-1], points)]))
    return time


# ------------------------------------------------------------------------------
# Phasor and capacitance
# ------------------------------------------------------------------------------

def test_phasor_amplitude_and_phase():
    time = sine_run(jitter=True)
    value = 0.3 + 0.5 * np.cos(2 * np.pi * FREQUENCY * time - math.radians(30))
    result = phasor(time, value, FREQUENCY, 0.0, 10)
    assert abs(result) == pytest.approx(0.5, rel=1e-3)
    assert math.degrees(np.angle(result)) == pytest.approx(-30.0, abs=0.1)


def test_capacitance_and_resistance_recovered():
    time = sine_run()
    omega = 2 * np.pi * FREQUENCY
    voltage = 0.6 + 0.4 * np.sin(omega * time)
    capacitance, resistance = 20e-15, 5e3
    current = capacitance * 0.4 * omega * np.cos(omega * time) + (voltage - 0.6) / resistance
    found, parallel = input_capacitance(time, voltage, current, FREQUENCY, 1.0 / FREQUENCY, 10)
    assert found == pytest.approx(capacitance, rel=1e-3)
    assert parallel == pytest.approx(resistance, rel=1e-3)


def test_current_lagging_reads_negative():
    time = sine_run()
    omega = 2 * np.pi * FREQUENCY
    voltage = np.sin(omega * time)
    current = -1e-3 * np.cos(omega * time)
    found, _ = input_capacitance(time, voltage, current, FREQUENCY, 0.0, 10)
    assert found < 0


def test_phasor_refuses_a_short_run():
    time = sine_run(cycles=4)
    with pytest.raises(MeasureError):
        phasor(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 0.0, 10)


def test_peak_to_peak_window():
    time = np.linspace(0, 1, 1001)
    value = np.where(time < 0.5, 2.0, 0.0) + 0.1 * np.sin(2 * np.pi * 10 * time)
    assert peak_to_peak(time, value, 0.6, 1.0) == pytest.approx(0.2, rel=1e-2)
    with pytest.raises(MeasureError):
        peak_to_peak(time, value, 2.0, 3.0)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_of_an_exponential(sign):
    time = np.linspace(0, 100e-9, 20001)
    tau, start = 5e-9, 20e-9
    value = np.where(time < start, 0.0, sign * 0.09 * (1 - np.exp(-(time - start) / tau)))
    band = 0.01 * 0.09
    expected = tau * math.log(100)
    assert settling_time(time, value, start, sign * 0.09, band) == pytest.approx(expected, rel=1e-3)


def test_settling_needs_a_step():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        settling_time(time, np.zeros_like(time), 0.2, 0.0, 0.01)


def test_settling_still_moving_at_the_end():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        settling_time(time, time, 0.0, 2.0, 0.01)


# ------------------------------------------------------------------------------
# Decisions and delays
# ------------------------------------------------------------------------------

def clock_run():
    time = np.linspace(0, 40e-9, 40001)
    clock = np.where((time % 10e-9) >= 5e-9, 1.2, 0.0)
    return time, clock


def test_decisions_follow_the_output():
    time, clock = clock_run()
    # High after the first and third edges only
    output = np.where(((time > 6e-9) & (time < 15e-9)) | (time > 26e-9), 1.2, 0.0)
    edges, levels = decisions(time, clock, output, 0.6, 2e-9)
    assert edges == pytest.approx([5e-9, 15e-9, 25e-9, 35e-9], abs=2e-12)
    assert list(levels) == [True, False, True, True]


def test_decisions_without_a_clock():
    time = np.linspace(0, 1e-8, 101)
    with pytest.raises(MeasureError):
        decisions(time, np.zeros_like(time), np.zeros_like(time), 0.6, 1e-9)


def test_crossing_delays_in_either_direction():
    time, clock = clock_run()
    output = np.where(time < 5.3e-9, 0.0, np.where(time < 15.7e-9, 1.2, 0.0))
    delays = first_crossing_after(time, output, 0.6, [5e-9, 15e-9], 2e-9)
    assert delays == pytest.approx([0.3e-9, 0.7e-9], abs=2e-12)


def test_crossing_missing_within_limit():
    time, _ = clock_run()
    output = np.where(time < 8e-9, 0.0, 1.2)
    with pytest.raises(MeasureError):
        first_crossing_after(time, output, 0.6, [5e-9], 2e-9)


# ------------------------------------------------------------------------------
# Offsets and ramps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-1.0, 3.0, -2.0], 3.0)])
def test_worst_keeps_the_sign(values, expected):
    assert worst(values) == expected
    assert worst(reversed(values)) == expected


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, math.nan])


def test_chopped_offset_cancels_a_sign_change():
    own, left = chopped_offset(-6e-3, 5e-3)
    assert own == -6e-3
    assert left == pytest.approx(-0.5e-3)
    with pytest.raises(MeasureError):
        chopped_offset(math.nan, 1e-3)


@pytest.mark.parametrize("threshold", [3.1e-3, -5.4e-3])
def test_ramp_threshold_both_ways(threshold):
    inputs = np.linspace(-12e-3, 12e-3, 97)
    assert ramp_threshold(inputs, inputs > threshold) == pytest.approx(threshold, abs=0.13e-3)
    falling = inputs[::-1]
    assert ramp_threshold(falling, falling > threshold) == pytest.approx(threshold, abs=0.13e-3)


def test_ramp_threshold_refuses_chatter_and_wrong_sense():
    inputs = np.linspace(-12e-3, 12e-3, 97)
    chatter = (inputs > 0) ^ (np.abs(inputs - 5e-3) < 0.2e-3)
    with pytest.raises(MeasureError):
        ramp_threshold(inputs, chatter)
    with pytest.raises(MeasureError):
        ramp_threshold(inputs, inputs < 0)
    with pytest.raises(MeasureError):
        ramp_threshold(inputs, np.zeros_like(inputs, dtype=bool))


# ------------------------------------------------------------------------------
# Swap trip points
# ------------------------------------------------------------------------------

def interleaved_ramp(straight, swapped, hysteresis=0.0, step=0.125e-3, span=12e-3):
    """Decisions of a comparator on a ramp up and back down, straight and swapped in turn.

    Straight decisions are high above the straight trip point, swapped ones
    high below the swapped trip point, each moved by half the hysteresis
    against the ramp's direction.
    """
    up = np.arange(-span, span, step)
    inputs = np.concatenate([up, up[::-1] + step / 2])
    rising = np.arange(inputs.size) < up.size
    swaps = np.arange(inputs.size) % 2 == 1
    shift = np.where(rising, hysteresis / 2, -hysteresis / 2)
    levels = np.where(swaps, inputs < swapped - shift, inputs > straight + shift)
    return inputs, levels, swaps, rising


@pytest.mark.parametrize("straight, swapped", [(2.1e-3, -1.7e-3), (-3.3e-3, 2.9e-3)])
def test_swap_trip_points_known_answer(straight, swapped):
    trips = swap_trip_points(*interleaved_ramp(straight, swapped, hysteresis=0.6e-3))
    figures = swap_figures(trips)
    assert figures["straight"] == pytest.approx(straight, abs=0.13e-3)
    assert figures["swapped"] == pytest.approx(swapped, abs=0.13e-3)
    assert figures["residual"] == pytest.approx((straight + swapped) / 2, abs=0.13e-3)
    assert figures["offset"] == pytest.approx((straight - swapped) / 2, abs=0.13e-3)
    assert figures["hysteresis_straight"] == pytest.approx(0.6e-3, abs=0.26e-3)
    assert figures["hysteresis_swapped"] == pytest.approx(-0.6e-3, abs=0.26e-3)


def test_swap_figures_exact():
    figures = swap_figures({False: (1.0e-3, 0.6e-3), True: (-0.2e-3, -0.8e-3)})
    assert figures["straight"] == pytest.approx(0.8e-3)
    assert figures["swapped"] == pytest.approx(-0.5e-3)
    assert figures["residual"] == pytest.approx(0.15e-3)
    assert figures["offset"] == pytest.approx(0.65e-3)
    assert figures["hysteresis_straight"] == pytest.approx(0.4e-3)
    assert figures["hysteresis_swapped"] == pytest.approx(0.6e-3)


def test_swap_figures_refuse_missing_or_nan():
    with pytest.raises(MeasureError):
        swap_figures({False: (1.0e-3, 0.6e-3)})
    with pytest.raises(MeasureError):
        swap_figures({False: (1.0e-3, 0.6e-3), True: (math.nan, -0.8e-3)})


def test_swap_trip_points_refuse_garbled_input():
    inputs, levels, swaps, rising = interleaved_ramp(1e-3, -1e-3)
    with pytest.raises(MeasureError):
        swap_trip_points(inputs[:-1], levels, swaps, rising)
    with pytest.raises(MeasureError):
        swap_trip_points(inputs, levels, np.zeros_like(swaps), rising)
    garbled = inputs.copy()
    garbled[7] = math.nan
    with pytest.raises(MeasureError):
        swap_trip_points(garbled, levels, swaps, rising)
    # A swapped decision that is not inverted turns against the ramp
    with pytest.raises(MeasureError):
        swap_trip_points(inputs, np.where(swaps, ~levels, levels), swaps, rising)


def test_misjudged_counts_clear_errors_only():
    inputs = np.array([-2.0, -0.6, -0.2, 0.2, 0.6, 2.0]) * 1e-3
    levels = np.array([False, True, True, False, True, False])
    assert misjudged(inputs, levels, 0.0, 0.5e-3) == 2
    assert misjudged(inputs, levels, 1.0e-3, 0.5e-3) == 3
    assert misjudged(inputs, inputs > 0, 0.0, 0.5e-3) == 0
    with pytest.raises(MeasureError):
        misjudged(inputs[:-1], levels, 0.0, 0.5e-3)
    with pytest.raises(MeasureError):
        misjudged(inputs, levels, 0.0, 0.0)


def test_kickback_largest_movement_after_edges():
    time = np.linspace(0, 40e-9, 40001)
    value = np.full_like(time, 1e-3)
    value += np.where((time > 15.2e-9) & (time < 16e-9), -3e-3, 0.0)
    value += np.where((time > 25.1e-9) & (time < 25.5e-9), 1e-3, 0.0)
    assert kickback(time, value, [5e-9, 15e-9, 25e-9], 4e-9) == pytest.approx(3e-3)
    assert kickback(time, value, [25e-9, 5e-9], 4e-9) == pytest.approx(1e-3)
    with pytest.raises(MeasureError):
        kickback(time, value, [38e-9], 4e-9)
    with pytest.raises(MeasureError):
        kickback(time, value, [], 4e-9)


# ------------------------------------------------------------------------------
# Trim searches
# ------------------------------------------------------------------------------

def run_searches(straight_null, swapped_null):
    """Decisions of a comparator whose effective thresholds sit at the given codes."""
    decisions, swaps = [], []
    for index in range(10):
        swap = index % 2 == 1
        swaps.append(swap)
        code = partial_code(decisions)
        above = code < (swapped_null if swap else straight_null)
        decisions.append(above != swap)
    return decisions, swaps


def partial_code(decisions):
    """Code of the next decision, from the decisions made so far."""
    padded = list(decisions) + [False] * (10 - len(decisions))
    return trial_codes(padded, [index % 2 == 1 for index in range(10)])[len(decisions)]


def test_searches_known_codes():
    decisions, swaps = run_searches(19.3, 12.7)
    assert trial_codes(decisions, swaps) == [16, 16, 24, 8, 20, 12, 18, 14, 19, 13]
    assert trim_searches(decisions, swaps) == (19, 12)
    assert loaded_code(19, 12) == 16
    assert not search_failed(19, 12)


def test_searches_with_the_offsets_the_other_way():
    decisions, swaps = run_searches(12.7, 19.3)
    assert trim_searches(decisions, swaps) == (12, 19)


def test_search_at_an_end_fails():
    decisions, swaps = run_searches(40.0, 6.2)
    straight, swapped = trim_searches(decisions, swaps)
    assert (straight, swapped) == (31, 6)
    assert search_failed(straight, swapped)
    assert search_failed(0, 17)


def test_searches_refuse_a_wrong_sequence():
    decisions, swaps = run_searches(19.3, 12.7)
    with pytest.raises(MeasureError):
        trim_searches(decisions[:-1], swaps[:-1])
    with pytest.raises(MeasureError):
        trim_searches(decisions, [not swap for swap in swaps])


# ------------------------------------------------------------------------------
# Detector and comparator in the run
# ------------------------------------------------------------------------------

def test_detector_fit_recovers_gain_and_offsets():
    errors = np.array([-0.9, -0.9, 2.2, -3.6, 0.5, -1.8, -0.2, -1.0, 0.1, -0.6])
    chops = np.array([index % 2 == 1 for index in range(10)])
    detector = 4.3e-3 * errors + np.where(chops, 5.1e-3, -7.2e-3)
    gain, (low, high) = detector_fit(errors, detector, chops)
    assert gain == pytest.approx(4.3e-3, rel=1e-6)
    assert low == pytest.approx(-7.2e-3, rel=1e-6)
    assert high == pytest.approx(5.1e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        detector_fit(errors, detector, np.zeros(10, dtype=bool))
    with pytest.raises(MeasureError):
        detector_fit(errors, -detector, chops)


@pytest.mark.parametrize("offset", [2e-3, -3e-3])
def test_comparator_bounds_hold_the_offset(offset):
    # With the swap high the latch sees the detector inverted
    detector = np.array([-8e-3, 6e-3, -1e-3, 2.5e-3, 1.5e-3, -2.5e-3, 4e-3, -4e-3])
    swaps = np.array([index % 2 == 1 for index in range(8)])
    seen = np.where(swaps, -detector, detector)
    bounds = comparator_bounds(detector, swaps, seen > offset)
    expected = {2e-3: {False: (1.5e-3, 4e-3), True: (-2.5e-3, 2.5e-3)},
                -3e-3: {False: (-8e-3, -1e-3), True: (-6e-3, -2.5e-3)}}[offset]
    for state in (False, True):
        assert bounds[state] == pytest.approx(expected[state])
        assert bounds[state][0] < offset < bounds[state][1]


def test_comparator_bounds_one_sided_and_mismatched():
    bounds = comparator_bounds([1e-3, 2e-3], [False, False], [True, True])
    assert bounds[False][0] == -math.inf and bounds[False][1] == pytest.approx(1e-3)
    assert bounds[True] == (-math.inf, math.inf)
    with pytest.raises(MeasureError):
        comparator_bounds([1e-3], [False, True], [True])


def test_level_and_edges():
    time, clock = clock_run()
    assert level_at(time, clock, 7e-9, 0.6)
    assert not level_at(time, clock, 12e-9, 0.6)
    with pytest.raises(MeasureError):
        level_at(time, clock, 50e-9, 0.6)
    assert len(clock_edges(time, clock, 0.6, 4)) == 4
    with pytest.raises(MeasureError):
        clock_edges(time, clock, 0.6, 10)


@pytest.mark.parametrize("lag", [88.0, 93.5])
def test_quadrature_delay_known_lag(lag):
    time = np.linspace(0, 20 / FREQUENCY, 40001)
    angle = 2 * np.pi * FREQUENCY * time
    shift = math.radians(lag)
    wave = {"time": time, "v(clk_ip)": 1.0 + 0.2 * np.sin(angle), "v(clk_in)": 1.0 - 0.2 * np.sin(angle),
            "v(clk_qp)": 1.0 + 0.2 * np.sin(angle - shift), "v(clk_qn)": 1.0 - 0.2 * np.sin(angle - shift)}
    assert quadrature_delay(wave, 2 / FREQUENCY, 18 / FREQUENCY) == pytest.approx(lag, abs=0.05)
    del wave["v(clk_qn)"]
    with pytest.raises(MeasureError):
        quadrature_delay(wave, 2 / FREQUENCY, 18 / FREQUENCY)


# ------------------------------------------------------------------------------
# Settling over whole ripple periods
# ------------------------------------------------------------------------------

RIPPLE = 1 / (2 * FREQUENCY)


def settling_run(amplitude, tau, ripple=3e-3, stop=30e-9):
    """Detector output settling from amplitude with time constant tau, under a ripple at twice the clock."""
    time = np.sort(np.concatenate([np.linspace(0.0, stop, 60001),
                                   np.random.default_rng(2).uniform(0.0, stop, 20000)]))
    angle = 2 * np.pi * time / RIPPLE
    value = 4e-3 + amplitude * np.exp(-time / tau) + ripple * np.sin(angle + 0.3) + 0.4 * ripple * np.cos(2 * angle)
    return time, value


@pytest.mark.parametrize("amplitude", [2e-3, -2e-3])
def test_residual_of_an_exponential_under_ripple(amplitude):
    tau, end = 5e-9, 20e-9
    time, value = settling_run(amplitude, tau)
    expected = amplitude * math.exp(-end / tau)
    found = settled_residual(time, value, end, RIPPLE, 12 * RIPPLE, 4, tau)
    assert found == pytest.approx(expected, rel=0.02)


def test_residual_of_ripple_alone_is_nil():
    time, value = settling_run(0.0, 5e-9)
    assert abs(settled_residual(time, value, 20e-9, RIPPLE, 12 * RIPPLE, 4, 5e-9)) < 1e-6


def test_window_means_over_whole_periods():
    time, value = settling_run(0.0, 5e-9)
    means = window_means(time, value, 20e-9, RIPPLE, 4 * RIPPLE, 3)
    assert means == pytest.approx([4e-3] * 3, abs=2e-6)


def test_residual_refuses_a_window_of_part_periods():
    time, value = settling_run(2e-3, 5e-9)
    with pytest.raises(MeasureError):
        settled_residual(time, value, 20e-9, RIPPLE, 12.5 * RIPPLE, 4, 5e-9)
    with pytest.raises(MeasureError):
        window_means(time, value, 20e-9, RIPPLE, 0.5 * RIPPLE, 4)


def test_residual_refuses_missing_or_garbled_input():
    time, value = settling_run(2e-3, 5e-9)
    with pytest.raises(MeasureError):
        settled_residual(time, value, 40e-9, RIPPLE, 12 * RIPPLE, 4, 5e-9)
    with pytest.raises(MeasureError):
        settled_residual(time, value[:-3], 20e-9, RIPPLE, 12 * RIPPLE, 4, 5e-9)
    broken = value.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasureError):
        settled_residual(time, broken, 20e-9, RIPPLE, 12 * RIPPLE, 4, 5e-9)
    with pytest.raises(MeasureError):
        settled_residual(time[::-1], value, 20e-9, RIPPLE, 12 * RIPPLE, 4, 5e-9)
    with pytest.raises(MeasureError):
        settled_residual(time, value, 20e-9, RIPPLE, 12 * RIPPLE, 1, 5e-9)
    with pytest.raises(MeasureError):
        settled_residual(time, value, 20e-9, RIPPLE, 12 * RIPPLE, 4, 0.0)


@pytest.mark.parametrize("frequency", [6.4e9, 6.25e9])
def test_ripple_period_is_half_the_clock_period(frequency):
    time = np.linspace(0.0, 4e-9, 40001)
    angle = 2 * np.pi * frequency * time
    positive, negative = 0.9 + 0.2 * np.sin(angle), 0.9 - 0.2 * np.sin(angle)
    assert ripple_period(time, positive, negative, 0.5e-9, 3.5e-9) == pytest.approx(0.5 / frequency, rel=1e-4)
    with pytest.raises(MeasureError):
        ripple_period(time, positive, positive, 0.5e-9, 3.5e-9)
