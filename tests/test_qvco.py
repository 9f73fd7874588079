# ==============================================================================
# tests/test_qvco.py    QVCO start-up and band table measurements
# ==============================================================================

import math

import numpy as np
import pytest

from ricq import measure, qvco
from ricq.spice import SimulationError

FREQUENCY = 6.4e9
PERIOD = 1 / FREQUENCY


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def logistic(kick, settled, rate, stop=30e-9, step=2e-12):
    """Sine at 6.4 GHz whose envelope grows from kick to settled at rate per second.

    The cosine starts at its peak, so the first sample is the kick.
    """
    time = np.arange(0.0, stop, step)
    envelope = settled / (1 + (settled / kick - 1) * np.exp(-rate * time))
    return time, envelope * np.cos(2 * np.pi * FREQUENCY * time)


def logistic_time(kick, settled, rate, share):
    return math.log((settled / kick - 1) / (1 / share - 1)) / rate


def test_start_time_of_a_known_envelope():
    time, value = logistic(1e-3, 0.8, 1.2e9)
    figures = qvco.start_figures(time, value, 20e-9)
    expected = logistic_time(1e-3, 0.8, 1.2e9, 0.9)
    assert figures["start_ns"] == pytest.approx(expected * 1e9, abs=0.6 * PERIOD * 1e9)
    assert figures["amplitude_v"] == pytest.approx(0.8, rel=2e-3)
    assert figures["kick_v"] == pytest.approx(1e-3, rel=1e-6)


def test_start_time_follows_the_growth_rate():
    slow = qvco.start_figures(*logistic(1e-3, 0.8, 0.6e9, stop=45e-9), 35e-9)["start_ns"]
    fast = qvco.start_figures(*logistic(1e-3, 0.8, 1.2e9), 20e-9)["start_ns"]
    assert slow / fast == pytest.approx(2.0, rel=0.05)


def test_start_time_reads_the_differential_sign():
    time, value = logistic(1e-3, 0.8, 1.2e9)
    plain = qvco.start_figures(time, value, 20e-9)["start_ns"]
    inverted = qvco.start_figures(time, -value, 20e-9)["start_ns"]
    assert inverted == pytest.approx(plain, abs=0.6 * PERIOD * 1e9)


def test_a_decaying_kick_is_no_start():
    time = np.arange(0.0, 30e-9, 2e-12)
    value = 1e-3 * np.exp(-0.3e9 * time) * np.cos(2 * np.pi * FREQUENCY * time)
    with pytest.raises(measure.MeasureError, match="no start"):
        qvco.start_figures(time, value, 20e-9)


def test_the_kick_is_read_at_the_end_of_the_pulse():
    time, value = logistic(1e-3, 0.8, 1.2e9)
    delay = 40e-12
    shifted = np.where(time < delay, 0.0, np.interp(time - delay, time, value))
    figures = qvco.start_figures(time, shifted, 20e-9, kick_time=delay)
    assert figures["kick_v"] == pytest.approx(1e-3, rel=1e-3)
    expected = logistic_time(1e-3, 0.8, 1.2e9, 0.9) + delay
    assert figures["start_ns"] == pytest.approx(expected * 1e9, abs=0.6 * PERIOD * 1e9)


def test_an_envelope_still_growing_is_refused():
    time, value = logistic(1e-3, 0.8, 0.25e9)
    with pytest.raises(measure.MeasureError):
        qvco.start_figures(time, value, 20e-9)


@pytest.mark.parametrize("case", ["empty", "short", "nan", "mismatched", "no kick", "kick after the run"])
def test_a_garbled_waveform_raises(case):
    time, value = logistic(1e-3, 0.8, 1.2e9)
    if case == "empty":
        time, value = time[:0], value[:0]
    elif case == "short":
        time, value = time[:2], value[:2]
    elif case == "nan":
        value = value.copy()
        value[500] = np.nan
    elif case == "mismatched":
        value = value[:-1]
    elif case == "no kick":
        value = value.copy()
        value[0] = 0.0
    with pytest.raises(measure.MeasureError):
        qvco.start_figures(time, value, 20e-9, kick_time=40e-9 if case == "kick after the run" else 0.0)


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

LOW, HIGH = 0.30, 0.90


def table_from(centres, spans):
    table = {}
    for band, (centre, span) in enumerate(zip(centres, spans)):
        table[band, LOW] = centre - span / 2
        table[band, HIGH] = centre + span / 2
    return table


def test_band_figures_of_a_known_table():
    # Four bands, spacings 50, 80 and 40 MHz, every span 100 MHz
    centres = [6.00e9, 6.05e9, 6.13e9, 6.17e9]
    table = table_from(centres, [100e6] * 4)
    figures = qvco.band_figures(table, (LOW, HIGH))
    assert figures["band_low_ghz"] == pytest.approx(5.95)
    assert figures["band_high_ghz"] == pytest.approx(6.22)
    assert figures["overlap_steps"] == pytest.approx((100e6 - 80e6) / 80e6)
    assert figures["overlap_worst_band"] == 1
    assert figures["step_max_pct"] == pytest.approx(100 * 80e6 / 6.05e9)
    assert figures["span_min_steps"] == pytest.approx(100 / 80)


@pytest.mark.parametrize("order", ["wide step low", "wide step high"])
def test_band_overlap_picks_the_worst_pair_in_either_order(order):
    spacings = [60e6, 45e6, 50e6, 52e6] if order == "wide step low" else [52e6, 50e6, 45e6, 60e6]
    centres = list(6.0e9 + np.concatenate([[0.0], np.cumsum(spacings)]))
    table = table_from(centres, [90e6] * 5)
    figures = qvco.band_figures(table, (LOW, HIGH))
    assert figures["overlap_steps"] == pytest.approx((90e6 - 60e6) / 60e6)
    assert figures["overlap_worst_band"] == (0 if order == "wide step low" else 3)


def test_a_gap_between_bands_reads_negative():
    table = table_from([6.00e9, 6.12e9], [100e6, 100e6])
    assert qvco.band_figures(table, (LOW, HIGH))["overlap_steps"] == pytest.approx(-20 / 120)


def test_a_code_below_its_neighbour_reads_negative():
    # Code 2 lands 80 MHz below code 1, so the pair reads (100 + 80) / -80
    table = table_from([6.00e9, 6.13e9, 6.05e9, 6.15e9], [100e6] * 4)
    figures = qvco.band_figures(table, (LOW, HIGH))
    assert figures["overlap_steps"] == pytest.approx(-180 / 80)
    assert figures["overlap_worst_band"] == 1


def test_equal_centres_raise():
    table = table_from([6.00e9, 6.05e9, 6.05e9], [100e6] * 3)
    with pytest.raises(measure.MeasureError, match="same centre"):
        qvco.band_figures(table, (LOW, HIGH))


def test_a_band_tuning_downwards_raises():
    table = table_from([6.00e9, 6.05e9], [100e6, -100e6])
    with pytest.raises(measure.MeasureError, match="tune"):
        qvco.band_figures(table, (LOW, HIGH))


@pytest.mark.parametrize("case", ["missing point", "missing band", "one band", "nan"])
def test_an_incomplete_table_raises(case):
    table = table_from([6.00e9, 6.05e9, 6.10e9], [100e6] * 3)
    if case == "missing point":
        del table[1, HIGH]
    elif case == "missing band":
        del table[1, LOW]
        del table[1, HIGH]
    elif case == "one band":
        table = {key: value for key, value in table.items() if key[0] == 0}
    else:
        table[2, LOW] = math.nan
    with pytest.raises(measure.MeasureError):
        qvco.band_figures(table, (LOW, HIGH))


# ------------------------------------------------------------------------------
# Runs that end early
# ------------------------------------------------------------------------------

class FakeSetup:
    def __init__(self, folder, last_time):
        self.folder = folder
        self.last_time = last_time

    def run(self, deck, name):
        assert not (self.folder / "wave.txt").exists()
        times = np.linspace(0.0, self.last_time, 50)
        lines = ["time v(ip)"] + [f"{time:.6e} {0.1 * np.sin(4e10 * time):.6e}" for time in times]
        (self.folder / "wave.txt").write_text("\n".join(lines) + "\n")
        return "", 1.5


def test_a_run_that_reaches_its_stop_is_read(tmp_path):
    (tmp_path / "wave.txt").write_text("stale\n")
    wave, cpu = qvco.run_deck(FakeSetup(tmp_path, 5e-9), "", "band", 5e-9)
    assert wave["time"][-1] == pytest.approx(5e-9)
    assert cpu == 1.5


def test_a_run_that_ends_early_raises(tmp_path):
    with pytest.raises(SimulationError, match="ended at"):
        qvco.run_deck(FakeSetup(tmp_path, 0.66e-9), "", "band", 5e-9)
