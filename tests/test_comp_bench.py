# ==============================================================================
# tests/test_comp_bench.py    swap trip points and input capacitance of the comparator bench
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

from ricq.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import comp_bench                                             # noqa: E402

VDD = 1.2
CYCLES = 48


def ramp_run(straight, swapped, span=6e-3):
    """Waveforms of an ideal comparator on the bench's interleaved ramp, CYCLES each way."""
    period, read = comp_bench.PERIOD, comp_bench.READ
    time = np.arange(0.0, (2 * CYCLES + 1) * period, 20e-12)
    phase = time % period
    clock = np.where((time >= period) & (phase < period / 2), VDD, 0.0)
    cycle = np.floor((time - read) / period)
    swap = np.where((time >= period + read) & (cycle % 2 == 1), VDD, 0.0)
    turn = period / 2 + CYCLES * period
    differential = np.where(time < turn, -span + 2 * span * (time - period / 2) / (CYCLES * period),
                            span - 2 * span * (time - turn) / (CYCLES * period))
    differential = np.where(time < period / 2, -span, differential)
    dec = np.zeros_like(time)
    level = 0.0
    for edge in np.arange(1, 2 * CYCLES + 1) * period:
        sample = np.interp(edge, time, differential)
        swapped_now = np.interp(edge - 1e-9, time, swap) > VDD / 2
        level = VDD * (sample < swapped if swapped_now else sample > straight)
        dec[time >= edge + 0.3e-9] = level
    return {"time": time, "v(clk)": clock, "v(swap)": swap, "v(dec)": dec,
            "v(in_p)": 0.6 + differential / 2, "v(in_n)": 0.6 - differential / 2}


@pytest.fixture
def short_ramp(monkeypatch):
    monkeypatch.setattr(comp_bench, "RAMP_CYCLES", CYCLES)


@pytest.mark.parametrize("straight, swapped", [(1.3e-3, -0.9e-3), (-2.2e-3, 2.6e-3)])
def test_ramp_figures_known_trip_points(short_ramp, straight, swapped):
    result = comp_bench.ramp_figures(ramp_run(straight, swapped), VDD)
    # Each level decides every other cycle, 0.5 mV apart on this short ramp
    assert result["straight"] == pytest.approx(straight, abs=0.26e-3)
    assert result["swapped"] == pytest.approx(swapped, abs=0.26e-3)
    assert result["residual"] == pytest.approx((straight + swapped) / 2, abs=0.26e-3)
    assert result["offset"] == pytest.approx((straight - swapped) / 2, abs=0.26e-3)
    assert result["misjudged"] == 0


def test_ramp_figures_refuse_a_missing_vector_or_short_run(short_ramp):
    run = ramp_run(1e-3, -1e-3)
    del run["v(swap)"]
    with pytest.raises(MeasureError):
        comp_bench.ramp_figures(run, VDD)
    run = ramp_run(1e-3, -1e-3)
    short = {name: values[: len(values) // 2] for name, values in run.items()}
    with pytest.raises(MeasureError):
        comp_bench.ramp_figures(short, VDD)


def test_ramp_figures_refuse_a_swap_that_does_not_alternate(short_ramp):
    run = ramp_run(1e-3, -1e-3)
    run["v(swap)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        comp_bench.ramp_figures(run, VDD)


def capacitance_run(across, to_ground):
    """Currents of a capacitor across the inputs and one from each input to ground."""
    frequency = comp_bench.CAP_FREQUENCY
    time = np.linspace(0.0, 1.0 / frequency + comp_bench.CAP_WINDOW + 5e-9, 20001)
    half = comp_bench.CAP_AMPLITUDE / 2
    wave = np.cos(2 * np.pi * frequency * time)
    slope = -2 * np.pi * frequency * np.sin(2 * np.pi * frequency * time)
    into_p = across * 2 * half * slope + to_ground * half * slope
    # A source's current is minus what it delivers
    return {"time": time, "v(in_p)": 0.6 + half * wave, "v(in_n)": 0.6 - half * wave,
            "i(vin_p)": -into_p, "i(vin_n)": into_p}


def test_capacitance_counts_across_and_half_of_each_side():
    assert comp_bench.capacitance(capacitance_run(10e-15, 0.0)) == pytest.approx(10e-15, rel=1e-3)
    assert comp_bench.capacitance(capacitance_run(0.0, 8e-15)) == pytest.approx(4e-15, rel=1e-3)


def test_capacitance_refuses_a_missing_current():
    run = capacitance_run(10e-15, 0.0)
    del run["i(vin_n)"]
    with pytest.raises(MeasureError):
        comp_bench.capacitance(run)
    run = capacitance_run(10e-15, 0.0)
    run["v(in_p)"] = np.full_like(run["time"], math.nan)
    with pytest.raises(MeasureError):
        comp_bench.capacitance(run)
