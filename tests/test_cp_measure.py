# ==============================================================================
# tests/test_cp_measure.py    pump charge, matching and settling figures
# ==============================================================================

import numpy as np
import pytest

from ricq import cp_measure
from ricq.measure import MeasureError

PS = 1e-12
NS = 1e-9


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def test_printed_reads_named_values():
    log = "Circuit: x\nv(vmid) = 6.0012e-01\nv(vvar)   =   1.1e+00\nnoise = 3\n"
    assert cp_measure.printed(log, ["v(vmid)", "v(vvar)"]) == {"v(vmid)": pytest.approx(0.60012),
                                                              "v(vvar)": pytest.approx(1.1)}


@pytest.mark.parametrize("log", ["v(vmid) = 0.6\n", "v(vmid) = 0.6\nv(vvar) = nan\n",
                                 "v(vmid) = 0.6\nv(vvar) = 1.1\nv(vvar) = 1.2\n",
                                 "v(vmid) = 0.6\nv(vvar) = garbled\n", ""])
def test_printed_refuses_missing_or_garbled(log):
    with pytest.raises(MeasureError):
        cp_measure.printed(log, ["v(vmid)", "v(vvar)"])


# ------------------------------------------------------------------------------
# Currents and charge
# ------------------------------------------------------------------------------

def test_mismatch_sign_follows_larger_current():
    assert cp_measure.mismatch_pct(330e-6, 300e-6) == pytest.approx(9.5238, abs=1e-3)
    assert cp_measure.mismatch_pct(300e-6, 330e-6) == pytest.approx(-9.5238, abs=1e-3)


@pytest.mark.parametrize("up, dn", [(0.0, 320e-6), (320e-6, -320e-6), (float("nan"), 320e-6)])
def test_mismatch_refuses_unusable_currents(up, dn):
    with pytest.raises(MeasureError):
        cp_measure.mismatch_pct(up, dn)


def test_worst_keeps_sign_in_either_order():
    assert cp_measure.worst([1.5, -4.0, 3.0]) == -4.0
    assert cp_measure.worst([-1.5, 4.0, -3.0]) == 4.0
    assert cp_measure.worst([4.0, -1.5]) == 4.0
    assert cp_measure.worst([-1.5, 4.0]) == 4.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_refuses_empty_or_garbled(values):
    with pytest.raises(MeasureError):
        cp_measure.worst(values)


def test_charge_of_known_pulse_over_offset():
    time = np.arange(0, 4001) * PS
    current = np.full(time.size, 2e-6)
    current[(time >= 2 * NS) & (time < 2 * NS + 250 * PS)] += 320e-6
    figure = cp_measure.charge(time, current, 1 * NS, 4 * NS, 0.2 * NS, 1.8 * NS)
    assert figure == pytest.approx(80e-15, rel=1e-2)
    assert cp_measure.charge(time, -current, 1 * NS, 4 * NS, 0.2 * NS, 1.8 * NS) == pytest.approx(-80e-15, rel=1e-2)


def test_charge_refuses_window_outside_data_or_garbled_current():
    time = np.arange(0, 101) * PS
    current = np.zeros(time.size)
    with pytest.raises(MeasureError):
        cp_measure.charge(time, current, 50 * PS, 200 * PS, 0, 10 * PS)
    with pytest.raises(MeasureError):
        cp_measure.charge(time, current, 20 * PS, 80 * PS, 10 * PS, 5 * PS)
    current[40] = np.nan
    with pytest.raises(MeasureError):
        cp_measure.charge(time, current, 20 * PS, 80 * PS, 0, 10 * PS)
    with pytest.raises(MeasureError):
        cp_measure.charge(time, current[:-1], 20 * PS, 80 * PS, 0, 10 * PS)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settling_of_exponential_rise_and_fall():
    tau = 100 * NS
    time = np.linspace(0, 2000 * NS, 200001)
    start = 100 * NS
    rise = np.where(time < start, 0.2, 0.6 - 0.4 * np.exp(-(time - start) / tau))
    expected = tau * np.log(0.4 / 0.01)
    assert cp_measure.settling_time(time, rise, start, 0.6, 0.01) == pytest.approx(expected, rel=1e-3)
    fall = 1.2 - rise
    assert cp_measure.settling_time(time, fall, start, 0.6, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_the_last_entry_into_the_band():
    time = np.arange(0, 1001) * NS
    value = np.ones(time.size)
    value[time < 200 * NS] = 0.0
    value[(time >= 500 * NS) & (time < 600 * NS)] = 1.5
    assert cp_measure.settling_time(time, value, 100 * NS, 1.0, 0.01) == pytest.approx(500 * NS, abs=1 * NS)


def test_settling_fails_when_the_end_is_outside_or_input_is_bad():
    time = np.arange(0, 101) * NS
    ramp = time / time[-1]
    with pytest.raises(MeasureError):
        cp_measure.settling_time(time, ramp, 10 * NS, 0.5, 0.01)
    with pytest.raises(MeasureError):
        cp_measure.settling_time(time, ramp, 200 * NS, 1.0, 0.01)
    with pytest.raises(MeasureError):
        cp_measure.settling_time(time, ramp[:-1], 10 * NS, 1.0, 0.01)
    garbled = ramp.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        cp_measure.settling_time(time, garbled, 10 * NS, 1.0, 0.01)
