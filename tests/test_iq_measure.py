# ==============================================================================
# tests/test_iq_measure.py    known answers for the quadrature bench measurements
# ==============================================================================

import math

import numpy as np
import pytest

from ricq.iq_measure import (decisions, first_crossing_after, input_capacitance, peak_to_peak, phasor,
                             settling_time)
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
