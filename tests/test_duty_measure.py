# ==============================================================================
# tests/test_duty_measure.py    duty cycle at differential crossings
# ==============================================================================

import numpy as np
import pytest

from ricq import duty_measure
from ricq.measure import MeasureError

CLOCK = 6.4e9
STEP = 0.2e-12
STOP = 40 / CLOCK


def outputs(swing, offset, phase=0.4, common=0.9):
    """Two sine outputs of swing peak to peak whose means sit offset apart (p higher)."""
    time = np.linspace(0.0, STOP, int(round(STOP / STEP)) + 1)
    wave = swing / 2 * np.sin(2 * np.pi * CLOCK * time + phase)
    return time, common + offset / 2 + wave, common - offset / 2 - wave


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_offset_shows_at_crossings_not_at_midpoint():
    time, positive, negative = outputs(0.3, 0.02)
    assert duty_measure.crossing_duty(time, positive, negative, 0.0, STOP) == pytest.approx(52.12, abs=0.02)
    assert duty_measure.midpoint_duty(time, positive, 0.0, STOP) == pytest.approx(50.0, abs=0.02)
    assert duty_measure.midpoint_duty(time, negative, 0.0, STOP) == pytest.approx(50.0, abs=0.02)


def test_offset_sign_follows_the_higher_side():
    time, positive, negative = outputs(0.3, -0.02)
    assert duty_measure.crossing_duty(time, positive, negative, 0.0, STOP) == pytest.approx(47.88, abs=0.02)
    assert duty_measure.crossing_duty(time, negative, positive, 0.0, STOP) == pytest.approx(52.12, abs=0.02)


def test_balanced_outputs_give_fifty():
    time, positive, negative = outputs(0.4, 0.0)
    assert duty_measure.crossing_duty(time, positive, negative, 0.0, STOP) == pytest.approx(50.0, abs=0.01)


def test_square_wave_duty():
    time = np.linspace(0.0, STOP, int(round(STOP / STEP)) + 1)
    phase = (time * CLOCK) % 1.0
    value = np.where(phase < 0.3, 1.0, 0.0)
    assert duty_measure.duty_at_level(time, value, 0.5, 0.0, STOP) == pytest.approx(30.0, abs=0.1)


# ------------------------------------------------------------------------------
# Worst of the two buffers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("duties, expected", [
    ((50.3, 48.9), 48.9),
    ((48.9, 50.3), 48.9),
    ((51.6, 49.0), 51.6),
    ((49.0, 51.6), 51.6),
])
def test_worst_keeps_sign_in_either_order(duties, expected):
    assert duty_measure.worst(duties) == expected


def test_worst_of_two_buffers_from_waveforms():
    time, ip, in_ = outputs(0.3, 0.02)
    _, qp, qn = outputs(0.3, -0.006)
    duty_i = duty_measure.crossing_duty(time, ip, in_, 0.0, STOP)
    duty_q = duty_measure.crossing_duty(time, qp, qn, 0.0, STOP)
    assert duty_measure.worst((duty_i, duty_q)) == pytest.approx(52.12, abs=0.02)
    assert duty_measure.worst((duty_q, duty_i)) == pytest.approx(52.12, abs=0.02)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_no_crossing_fails():
    time, positive, negative = outputs(0.3, 0.4)
    with pytest.raises(MeasureError):
        duty_measure.crossing_duty(time, positive, negative, 0.0, STOP)


def test_too_few_cycles_fail():
    time, positive, negative = outputs(0.3, 0.0)
    with pytest.raises(MeasureError):
        duty_measure.crossing_duty(time, positive, negative, 0.0, 5 / CLOCK)


def test_not_finite_fails():
    time, positive, negative = outputs(0.3, 0.0)
    positive[100] = np.nan
    with pytest.raises(MeasureError):
        duty_measure.crossing_duty(time, positive, negative, 0.0, STOP)


def test_length_mismatch_fails():
    time, positive, negative = outputs(0.3, 0.0)
    with pytest.raises(MeasureError):
        duty_measure.crossing_duty(time, positive, negative[:-5], 0.0, STOP)


def test_window_outside_run_fails():
    time, positive, negative = outputs(0.3, 0.0)
    with pytest.raises(MeasureError):
        duty_measure.crossing_duty(time, positive, negative, 0.0, 2 * STOP)


def test_time_running_backwards_fails():
    time, positive, negative = outputs(0.3, 0.0)
    time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasureError):
        duty_measure.crossing_duty(time, positive, negative, 0.0, STOP)


def test_glitch_fails():
    time, positive, negative = outputs(0.3, 0.0)
    inside = (time > 10.3 / CLOCK) & (time < 10.32 / CLOCK)
    positive[inside] = negative[inside] - 0.1
    with pytest.raises(MeasureError):
        duty_measure.crossing_duty(time, positive, negative, 0.0, STOP)


@pytest.mark.parametrize("duties", [(), (50.0, float("nan"))])
def test_worst_refuses_empty_or_nan(duties):
    with pytest.raises(MeasureError):
        duty_measure.worst(duties)
