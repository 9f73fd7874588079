# ==============================================================================
# tests/test_divider_measure.py    division ratio and sweep figures
# ==============================================================================

import numpy as np
import pytest

from ricq.divider_measure import cycle_counts, division_ratio, highest_passing
from ricq.measure import MeasureError

CLOCK = 6.4e9
STEP = 0.2e-12


def sine(frequency, stop, phase=0.3):
    time = np.arange(0.0, stop, STEP)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def square(time, rises):
    """Square wave that rises at each given time and falls halfway to the next."""
    value = -np.ones_like(time)
    for first, second in zip(rises[:-1], rises[1:]):
        value[(time >= first) & (time < (first + second) / 2)] = 1.0
    return value


# ------------------------------------------------------------------------------
# Division
# ------------------------------------------------------------------------------

def test_ratio_of_32():
    time, clock = sine(CLOCK, 30e-9)
    _, output = sine(CLOCK / 32, 30e-9, phase=1.1)
    assert division_ratio(time, clock, output, 2e-9, 30e-9) == pytest.approx(32.0, abs=1e-3)
    counts = cycle_counts(time, clock, output, 2e-9, 30e-9)
    assert len(counts) >= 4 and set(counts) == {32}


def test_ratio_of_16_is_not_32():
    time, clock = sine(CLOCK, 30e-9)
    _, output = sine(CLOCK / 16, 30e-9)
    assert division_ratio(time, clock, output, 2e-9, 30e-9) == pytest.approx(16.0, abs=1e-3)
    assert set(cycle_counts(time, clock, output, 2e-9, 30e-9)) == {16}


def test_swapped_signals_read_as_inverse():
    time, clock = sine(CLOCK, 30e-9)
    _, output = sine(CLOCK / 32, 30e-9)
    with pytest.raises(MeasureError):
        cycle_counts(time, output, clock, 2e-9, 30e-9)
    assert division_ratio(time, output, clock, 2e-9, 30e-9) < 0.1


def test_uneven_cycles_are_counted():
    time, clock = sine(CLOCK, 30e-9, phase=0.0)
    period = 1 / CLOCK
    # Rising edges a quarter period after clock edges 1, 32, 65, 96, 129 and 160
    rises = (np.array([1, 32, 65, 96, 129, 160, 191]) + 0.25) * period
    output = square(time, rises)
    counts = cycle_counts(time, clock, output, 0.0, 30e-9)
    assert list(counts[:4]) == [31, 33, 31, 33]
    assert division_ratio(time, clock, output, 0.0, 30e-9) == pytest.approx(31.8, abs=1e-3)


def test_flat_output_fails():
    time, clock = sine(CLOCK, 30e-9)
    with pytest.raises(MeasureError):
        division_ratio(time, clock, np.zeros_like(time), 2e-9, 30e-9)
    with pytest.raises(MeasureError):
        cycle_counts(time, clock, np.full_like(time, 0.4), 2e-9, 30e-9)


def test_flat_clock_fails():
    time, _ = sine(CLOCK, 30e-9)
    _, output = sine(CLOCK / 32, 30e-9)
    with pytest.raises(MeasureError):
        division_ratio(time, np.zeros_like(time), output, 2e-9, 30e-9)
    with pytest.raises(MeasureError):
        cycle_counts(time, np.zeros_like(time), output, 2e-9, 30e-9)


def test_clock_ending_early_fails():
    time, clock = sine(CLOCK, 30e-9)
    _, output = sine(CLOCK / 32, 30e-9)
    clock[time > 20e-9] = -1.0
    with pytest.raises(MeasureError):
        cycle_counts(time, clock, output, 2e-9, 30e-9)


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def test_highest_passing_stops_at_first_failure():
    results = {5.5e9: True, 6.0e9: True, 6.5e9: False, 7.0e9: True}
    assert highest_passing(results) == 6.0e9
    assert highest_passing(dict(reversed(list(results.items())))) == 6.0e9


def test_highest_passing_all_pass():
    assert highest_passing({8e9: True, 7e9: True}) == 8e9
    assert highest_passing({7e9: True, 8e9: True}) == 8e9


def test_highest_passing_bad_sweeps_fail():
    with pytest.raises(MeasureError):
        highest_passing({5.5e9: False, 6.0e9: True})
    with pytest.raises(MeasureError):
        highest_passing({})


def test_output_edge_on_clock_edge():
    # Output edges land within a sample of clock edges, with alternating sides
    time, clock = sine(CLOCK, 10e-9, phase=0.0)
    period = 1 / CLOCK
    rises = np.arange(2, 60, 2) * period + np.where(np.arange(29) % 2, 0.3e-12, -0.3e-12)
    output = square(time, rises)
    assert set(cycle_counts(time, clock, output, 0.0, 10e-9)) == {2}


# ------------------------------------------------------------------------------
# Rise time
# ------------------------------------------------------------------------------

def ramp_clock(rise, fall, period=5e-9, cycles=4, step=0.5e-12):
    time = np.arange(0.0, cycles * period, step)
    phase = time % period
    value = np.clip(phase / rise, 0.0, 1.0)
    value = np.where(phase > period / 2, np.clip(1.0 - (phase - period / 2) / fall, 0.0, 1.0), value)
    return time, value


def test_rise_time_of_linear_edge():
    from ricq.divider_measure import rise_time
    time, value = ramp_clock(100e-12, 20e-12)
    assert rise_time(time, value, 0.1, 0.9, 1e-9, 20e-9) == pytest.approx(80e-12, rel=0.01)


def test_rise_time_reads_rise_not_fall():
    from ricq.divider_measure import rise_time
    time, value = ramp_clock(20e-12, 100e-12)
    assert rise_time(time, value, 0.1, 0.9, 1e-9, 20e-9) == pytest.approx(16e-12, rel=0.02)


def test_rise_time_without_edges_fails():
    from ricq.divider_measure import rise_time
    time = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(MeasureError):
        rise_time(time, np.zeros_like(time), 0.1, 0.9, 0.0, 5e-9)
    with pytest.raises(MeasureError):
        rise_time(time, np.zeros_like(time), 0.9, 0.1, 0.0, 5e-9)
