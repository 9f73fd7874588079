# ==============================================================================
# tests/test_measure.py    waveform measurements against known signals
# ==============================================================================

import numpy as np
import pytest

from ricq import measure

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"
PS = 1e-12


def sampled(frequency, phase_deg=0.0, duration=5e-9, step=1e-12):
    time = np.arange(0.0, duration, step)
    return time, np.sin(2 * np.pi * frequency * time - np.radians(phase_deg))


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_wrdata_reads_columns():
    wave = measure.load_wrdata(CASES / "wrdata_good.txt")
    assert list(wave) == ["time", "v(fb)", "i(vsup)"]
    assert wave["v(fb)"][2] == pytest.approx(0.9)
    assert len(wave["time"]) == 4


def test_wrdata_keeps_later_sample_of_repeated_time():
    wave = measure.load_wrdata(CASES / "wrdata_repeat.txt")
    assert len(wave["time"]) == 3
    assert wave["v(a)"][1] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["wrdata_missing_column.txt", "wrdata_text.txt", "wrdata_backwards.txt",
                                  "wrdata_empty.txt", "wrdata_nan.txt", "no_such_file.txt"])
def test_wrdata_refuses_bad_input(name):
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(CASES / name)


# ------------------------------------------------------------------------------
# Edges, frequency, duty cycle
# ------------------------------------------------------------------------------

def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, -1.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_refuse_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_frequency_of_known_sine():
    time, value = sampled(6.4e9)
    assert measure.frequency(time, value, 0.0, 1e-9, 5e-9) == pytest.approx(6.4e9, rel=1e-4)


def test_frequency_needs_edges():
    time, value = sampled(6.4e9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, value, 0.0, 1e-9, 1.2e-9)


def test_duty_cycle_of_known_pulse():
    time = np.arange(0.0, 10e-9, 1e-12)
    value = ((time % 1e-9) < 0.3e-9).astype(float)
    assert measure.duty_cycle(time, value, 0.5, 0.5e-9, 9.5e-9) == pytest.approx(30.0, abs=0.2)


# ------------------------------------------------------------------------------
# Quadrature and loop offsets
# ------------------------------------------------------------------------------

def test_delay_reads_lagging_quadrature_as_plus_90():
    time, lead = sampled(6.4e9)
    _, lag = sampled(6.4e9, phase_deg=90.0)
    assert measure.delay_degrees(time, lead, lag, 0.0, 1e-9, 5e-9) == pytest.approx(90.0, abs=0.2)


def test_delay_reads_leading_quadrature_as_minus_90():
    time, lead = sampled(6.4e9)
    _, ahead = sampled(6.4e9, phase_deg=-90.0)
    assert measure.delay_degrees(time, lead, ahead, 0.0, 1e-9, 5e-9) == pytest.approx(-90.0, abs=0.2)


def test_delay_of_small_error():
    time, lead = sampled(6.4e9)
    _, lag = sampled(6.4e9, phase_deg=88.0)
    assert measure.delay_degrees(time, lead, lag, 0.0, 1e-9, 5e-9) == pytest.approx(88.0, abs=0.1)


def test_edge_offsets_pick_nearest_with_sign():
    reference = np.array([10.0, 20.0, 30.0])
    late = measure.edge_offsets(reference, reference + 0.4)
    early = measure.edge_offsets(reference, reference - 0.4)
    assert late == pytest.approx([0.4, 0.4, 0.4])
    assert early == pytest.approx([-0.4, -0.4, -0.4])


def square(edges, time):
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + 2.5e-9)] = 1.2
    return value


def test_phase_error_mean_and_spread():
    time = np.arange(0.0, 120e-9, 2e-12)
    reference_edges = np.arange(1e-9, 115e-9, 5e-9)
    wobble = np.where(np.arange(len(reference_edges)) % 2 == 0, 30e-12, 10e-12)
    reference = square(reference_edges, time)
    feedback = square(reference_edges + wobble, time)
    mean, spread, offsets = measure.phase_error(time, reference, feedback, 0.6, 20)
    assert mean == pytest.approx(20e-12, abs=1e-12)
    assert spread == pytest.approx(20e-12, abs=1e-12)
    assert len(offsets) == 20


def test_phase_error_sign_follows_feedback():
    time = np.arange(0.0, 120e-9, 2e-12)
    reference_edges = np.arange(1e-9, 115e-9, 5e-9)
    reference = square(reference_edges, time)
    early = square(reference_edges - 50e-12, time)
    mean, _, _ = measure.phase_error(time, reference, early, 0.6, 20)
    assert mean == pytest.approx(-50e-12, abs=2e-12)


def test_phase_error_needs_cycles():
    time = np.arange(0.0, 30e-9, 2e-12)
    reference = square(np.arange(1e-9, 25e-9, 5e-9), time)
    with pytest.raises(measure.MeasureError):
        measure.phase_error(time, reference, reference, 0.6, 20)


def test_phase_error_refuses_unlocked_edges():
    time = np.arange(0.0, 120e-9, 2e-12)
    reference_edges = np.arange(1e-9, 115e-9, 5e-9)
    reference = square(reference_edges, time)
    slipped = square(reference_edges[::2] + 1e-9, time)
    with pytest.raises(measure.MeasureError):
        measure.phase_error(time, reference, slipped, 0.6, 20)


def test_average_of_a_sine_over_whole_cycles():
    time = np.linspace(0.0, 5e-9, 20001)
    ripple = 0.5 + 0.2 * np.sin(2 * np.pi * 6.4e9 * time)
    assert measure.average(time, ripple, 0.0, 5e-9) == pytest.approx(0.5, abs=1e-4)


def test_average_needs_samples():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average(time, np.ones_like(time), 2e-9, 3e-9)


def test_average_of_known_ramp():
    time = np.linspace(0.0, 1.0, 1001)
    assert measure.average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.average(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5)


def test_integral_of_known_pulses():
    time = np.arange(0, 5001) * PS
    current = np.zeros(time.size)
    current[(time >= 1000 * PS) & (time < 1150 * PS)] = 320e-6
    current[(time >= 1000 * PS) & (time < 1170 * PS)] -= 320e-6
    assert measure.integral(time, current, 0, 5000 * PS) == pytest.approx(-6.4e-15, rel=2e-2)
    assert measure.integral(time, -current, 0, 5000 * PS) == pytest.approx(6.4e-15, rel=2e-2)


def test_integral_refuses_bad_window_or_data():
    time = np.arange(0, 101) * PS
    current = np.zeros(time.size)
    with pytest.raises(measure.MeasureError):
        measure.integral(time, current, 50 * PS, 200 * PS)
    with pytest.raises(measure.MeasureError):
        measure.integral(time, current, 60 * PS, 40 * PS)
    with pytest.raises(measure.MeasureError):
        measure.integral(time, current[:-1], 0, 50 * PS)
    current[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.integral(time, current, 0, 50 * PS)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_printed_number_reads_its_own_figure():
    figures = {"error_held_deg": "-0.25", "code_held": "17"}
    assert measure.printed_number(figures, "error_held_deg") == -0.25
    assert measure.printed_number(figures, "code_held") == 17.0


@pytest.mark.parametrize("figures", [{}, {"cpu_s": "1.0"}, {"error_deg": "low"}, {"error_deg": "nan"},
                                     {"error_deg": "inf"}, {"error_deg": ""}])
def test_printed_number_refuses_missing_or_garbled(figures):
    with pytest.raises(measure.MeasureError):
        measure.printed_number(figures, "error_deg")
