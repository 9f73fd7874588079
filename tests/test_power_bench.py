# ==============================================================================
# tests/test_power_bench.py    supply probes and averages of the power bench
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import power_bench                                            # noqa: E402
from ricq import measure                                       # noqa: E402
from ricq.measure import MeasureError                         # noqa: E402
from ricq.spice import SimulationError                        # noqa: E402


def test_every_supplied_block_gets_its_own_probe():
    text, probed = power_bench.probed_top((ROOT / "circuits" / "ricq_top.sp").read_text())
    assert sorted(probed) == sorted(power_bench.BLOCKS)
    for instance in probed:
        assert f"vp_{instance} vdd vdd_{instance} 0" in text
    body = [line for line in text.splitlines() if line.startswith("x")]
    assert not any(" vdd " in f" {line} " for line in body)
    assert "xlf vctrl vss ricq_lf" in text


def test_a_new_block_on_the_supply_fails():
    source = (ROOT / "circuits" / "ricq_top.sp").read_text().replace(
        ".ends ricq_top", "xextra vdd vss a b ricq_buf\n.ends ricq_top")
    with pytest.raises(SimulationError, match="xextra"):
        power_bench.probed_top(source)


def wave(probed, currents, stop=20e-9):
    time = np.linspace(0.0, stop, 2001)
    data = {"time": time}
    for instance, (mean, ripple) in zip(probed, currents):
        data[power_bench.probe_vector(instance)] = mean + ripple * np.sin(2 * np.pi * 1e9 * time)
    return data


def test_averages_take_the_window_mean():
    probed = ["xcore", "xbufi"]
    data = wave(probed, [(8e-3, 2e-3), (2.4e-3, 0.0)])
    core = power_bench.probe_vector("xcore")
    data[core] = np.where(data["time"] < 10e-9, 1e-3, data[core])
    currents = power_bench.averaged_currents(data, probed, 10e-9, 20e-9)
    assert currents["xcore"] == pytest.approx(8e-3, rel=1e-3)
    assert currents["xbufi"] == pytest.approx(2.4e-3, rel=1e-6)


def test_short_or_incomplete_waves_fail():
    probed = ["xcore", "xbufi"]
    data = wave(probed, [(8e-3, 0.0), (2.4e-3, 0.0)], stop=15e-9)
    with pytest.raises(MeasureError, match="ended"):
        power_bench.averaged_currents(data, probed, 10e-9, 20e-9)
    data = wave(probed, [(8e-3, 0.0), (2.4e-3, 0.0)])
    del data[power_bench.probe_vector("xbufi")]
    with pytest.raises(MeasureError, match="xbufi"):
        power_bench.averaged_currents(data, probed, 10e-9, 20e-9)


def test_tank_swing_is_peak_to_peak_of_the_difference():
    time = np.linspace(0.0, 20e-9, 4001)
    data = {"time": time, "v(xtop.ip)": 0.6 + 0.3 * np.sin(2 * np.pi * 6.4e9 * time),
            "v(xtop.in)": 0.6 - 0.3 * np.sin(2 * np.pi * 6.4e9 * time)}
    assert power_bench.tank_swing(data, 10e-9, 20e-9) == pytest.approx(1.2, rel=1e-3)


def started(stop=25e-9, enable_at=2e-9, onsets=(3e-9, 3e-9), taus=(1e-9, 1e-9), amplitudes=(1.0, 1.0)):
    """Tanks whose envelopes rise as 1 - exp(-(t - onset) / tau) after en rises."""
    time = np.linspace(0.0, stop, 40001)
    data = {"time": time, "v(en)": np.clip((time - enable_at) / 100e-12, 0.0, 1.0) * 1.2}
    for (plus, minus), onset, tau, amplitude in zip(power_bench.TANKS.values(), onsets, taus, amplitudes):
        envelope = amplitude * np.where(time > onset, 1.0 - np.exp(-(time - onset) / tau), 0.0)
        carrier = np.sin(2 * np.pi * 6.4e9 * time)
        data[plus] = 0.6 + envelope * carrier / 2
        data[minus] = 0.6 - envelope * carrier / 2
    return data


def test_start_time_is_ninety_percent_from_the_en_edge():
    # 90 % of 1 - exp(-t / tau) is reached tau ln 10 after onset
    data = started(onsets=(3e-9, 3e-9), taus=(1e-9, 2e-9), amplitudes=(1.0, 0.6))
    starts, amplitudes = power_bench.start_times(data, 1.2, 20e-9)
    enabled_at = 2e-9 + 50e-12
    assert starts["I"] == pytest.approx(3e-9 + 1e-9 * np.log(10) - enabled_at, abs=80e-12)
    assert starts["Q"] == pytest.approx(3e-9 + 2e-9 * np.log(10) - enabled_at, abs=80e-12)
    assert amplitudes["I"] == pytest.approx(1.0, rel=0.01)
    assert amplitudes["Q"] == pytest.approx(0.6, rel=0.01)


def test_start_time_names_each_tank_in_both_orders():
    early_q = started(onsets=(6e-9, 3e-9))
    starts, _ = power_bench.start_times(early_q, 1.2, 20e-9)
    assert starts["I"] > starts["Q"] + 2.5e-9
    early_i = started(onsets=(3e-9, 6e-9))
    starts, _ = power_bench.start_times(early_i, 1.2, 20e-9)
    assert starts["Q"] > starts["I"] + 2.5e-9


def test_start_without_a_rising_en_or_an_oscillation_fails():
    data = started()
    data["v(en)"] = 1.2 - data["v(en)"]
    with pytest.raises(MeasureError, match="en never rises"):
        power_bench.start_times(data, 1.2, 20e-9)
    data = started(amplitudes=(1.0, 0.01))
    with pytest.raises(MeasureError, match="Q tank"):
        power_bench.start_times(data, 1.2, 20e-9)
    data = started(taus=(1e-9, 20e-9))
    with pytest.raises(MeasureError, match="still moving"):
        power_bench.start_times(data, 1.2, 20e-9)
    data = started()
    del data["v(xtop.qn)"]
    with pytest.raises(MeasureError, match="Q tank"):
        power_bench.start_times(data, 1.2, 20e-9)
    with pytest.raises(MeasureError, match="do not fit"):
        power_bench.start_times(started(), 1.2, 30e-9)


def test_start_from_a_garbled_record_fails(tmp_path):
    record = tmp_path / "start.txt"
    record.write_text("time v(en) v(xtop.ip)\n0 0 0.6\n1e-9 garbled 0.6\n")
    with pytest.raises(MeasureError):
        power_bench.start_times(measure.load_wrdata(record), 1.2, 0.5e-9)


def test_supply_drop_is_the_mean_below_vdd():
    time = np.linspace(0.0, 20e-9, 4001)
    data = {"time": time, power_bench.CORE_SUPPLY: 1.192 + 0.003 * np.sin(2 * np.pi * 12.8e9 * time)}
    drop, ripple = power_bench.supply_drop(data, 1.2, 10e-9, 20e-9)
    assert drop == pytest.approx(8e-3, rel=0.01)
    assert ripple == pytest.approx(6e-3, rel=0.02)


def stopped(stop=20e-9, disable_at=10e-9, taus=(0.5e-9, 0.5e-9), amplitudes=(1.0, 1.0)):
    """Running tanks that decay as exp(-(t - edge) / tau) once en falls."""
    time = np.linspace(0.0, stop, 40001)
    data = {"time": time, "v(en)": (1.0 - np.clip((time - disable_at) / 100e-12, 0.0, 1.0)) * 1.2}
    edge = disable_at + 50e-12
    for (plus, minus), tau, amplitude in zip(power_bench.TANKS.values(), taus, amplitudes):
        envelope = amplitude * np.where(time > edge, np.exp(-(time - edge) / tau), 1.0)
        carrier = np.sin(2 * np.pi * 6.4e9 * time)
        data[plus] = 0.6 + envelope * carrier / 2
        data[minus] = 0.6 - envelope * carrier / 2
    return data


def test_stop_time_is_ten_percent_from_the_falling_en_edge():
    # under 10 % of the amplitude tau ln 10 after the edge, to within a half cycle
    stops, amplitudes = power_bench.stop_times(stopped(taus=(0.5e-9, 1e-9), amplitudes=(1.0, 0.6)), 1.2, 7e-9)
    assert stops["I"] == pytest.approx(0.5e-9 * np.log(10), abs=80e-12)
    assert stops["Q"] == pytest.approx(1e-9 * np.log(10), abs=80e-12)
    assert amplitudes["I"] == pytest.approx(1.0, rel=0.01)
    assert amplitudes["Q"] == pytest.approx(0.6, rel=0.01)
    stops, _ = power_bench.stop_times(stopped(taus=(1e-9, 0.5e-9)), 1.2, 7e-9)
    assert stops["I"] > stops["Q"] + 0.9e-9


def test_stop_without_a_falling_en_or_a_running_core_fails():
    data = stopped()
    data["v(en)"] = 1.2 - data["v(en)"]
    with pytest.raises(MeasureError, match="en never falls"):
        power_bench.stop_times(data, 1.2, 7e-9)
    with pytest.raises(MeasureError, match="Q tank"):
        power_bench.stop_times(stopped(amplitudes=(1.0, 0.01)), 1.2, 7e-9)
    with pytest.raises(MeasureError, match="still above"):
        power_bench.stop_times(stopped(taus=(0.5e-9, 50e-9)), 1.2, 7e-9)
    with pytest.raises(MeasureError, match="does not come before"):
        power_bench.stop_times(stopped(), 1.2, 12e-9)
    data = stopped()
    del data["v(xtop.ip)"]
    with pytest.raises(MeasureError, match="I tank"):
        power_bench.stop_times(data, 1.2, 7e-9)


# ------------------------------------------------------------------------------
# Disabled operating point
# ------------------------------------------------------------------------------

class NominalCorner:
    vdd = 1.2

    def includes(self):
        return ""


def case_deck(case):
    """The power bench's deck of one case at 1.2 V, and the probed instances."""
    _, probed = power_bench.probed_top((ROOT / "circuits" / "ricq_top.sp").read_text())
    return power_bench.deck(NominalCorner(), "top.sp", probed, case, 8, 0.6, 20e-9, case), probed


def test_disabled_case_is_an_operating_point_with_every_probe_printed():
    deck, probed = case_deck("disabled")
    assert "\nop\n" in deck and ".tran" not in deck
    assert "ven en 0 0" in deck and "vforce" not in deck and ".ic" not in deck
    assert "vref refsrc 0 0" in deck and "rref refsrc ref_in 50" in deck
    for instance in probed:
        assert f"print {power_bench.probe_vector(instance)}\n" in deck


def test_reference_case_runs_the_clock_with_en_low():
    deck, _ = case_deck("reference")
    assert "ven en 0 0" in deck and "vref refsrc 0 pulse(0 1.2 1n" in deck
    assert ".tran" in deck and "vforce" not in deck and ".ic" not in deck


def printed_log(currents):
    return "\n".join(f"{power_bench.probe_vector(instance)} = {value:.10e}" for instance, value in currents.items())


def test_operating_currents_read_each_block():
    currents = {"xbufi": 3.2e-8, "xhead": 7.3e-7}
    found = power_bench.operating_currents("Doing analysis\n" + printed_log(currents) + "\n", list(currents))
    assert found == pytest.approx(currents, rel=1e-9)


def test_operating_currents_missing_or_garbled_fail():
    with pytest.raises(MeasureError, match="not printed"):
        power_bench.operating_currents(printed_log({"xbufi": 1e-8}), ["xbufi", "xhead"])
    garbled = printed_log({"xbufi": 1e-8}) + f"\n{power_bench.probe_vector('xhead')} = garbled"
    with pytest.raises(MeasureError, match="not a number"):
        power_bench.operating_currents(garbled, ["xbufi", "xhead"])


def test_report_totals_every_block_in_either_unit(capsys):
    total = power_bench.report("Disabled", {"xbufi": 1.5e-6, "xhead": 0.25e-6}, 1.2, unit="uA")
    assert total == pytest.approx(1.75e-6)
    printed = capsys.readouterr().out
    assert "current (uA)" in printed and "1.5000" in printed and "2.1000" in printed
    power_bench.report("Enabled", {"xbufi": 2.4e-3, "xhead": 8.5e-3}, 1.2)
    printed = capsys.readouterr().out
    assert "current (mA)" in printed and "2.4000" in printed and "13.0800" in printed


def test_report_refuses_an_unknown_unit():
    with pytest.raises(KeyError):
        power_bench.report("Disabled", {"xbufi": 1.5e-6}, 1.2, unit="A")


# ------------------------------------------------------------------------------
# Wake at enable
# ------------------------------------------------------------------------------

ENABLED = {"vbn_cml": 0.564, "ibias_cp": 0.72, "vvar": 1.10, "vmid": 0.60}


def waking(stop=200e-9, enable_at=2e-9, taus=None, offsets=None):
    """Bias nodes that rise from vss to their enabled value as 1 - exp(-t / tau) after en."""
    taus = taus or {"vbn_cml": 5e-9, "ibias_cp": 8e-9, "vvar": 12e-9, "vmid": 3e-9}
    offsets = offsets or {}
    time = np.linspace(0.0, stop, 20001)
    data = {"time": time, "v(en)": np.clip((time - enable_at) / 100e-12, 0.0, 1.0) * 1.2}
    edge = enable_at + 50e-12
    for name, target in ENABLED.items():
        rise = np.where(time > edge, 1.0 - np.exp(-(time - edge) / taus[name]), 0.0)
        data[power_bench.BIAS_NODES[name]] = target * rise + offsets.get(name, 0.0)
    return data, edge


def test_bias_back_time_is_where_each_node_enters_its_tolerance():
    # within 2 mV of the target tau ln(target / 2 mV) after the edge, to a 1 ns window
    data, edge = waking()
    backs, lasts = power_bench.bias_back_times(data, 1.2, ENABLED)
    for name, tau in {"vbn_cml": 5e-9, "ibias_cp": 8e-9, "vvar": 12e-9, "vmid": 3e-9}.items():
        expected = tau * np.log(ENABLED[name] / power_bench.BIAS_TOLERANCE)
        assert backs[name] == pytest.approx(expected, abs=1.1e-9), name
        assert lasts[name] == pytest.approx(ENABLED[name], abs=1e-4)


def test_bias_back_time_names_each_node_in_both_orders():
    data, _ = waking(taus={"vbn_cml": 20e-9, "ibias_cp": 2e-9, "vvar": 2e-9, "vmid": 2e-9})
    backs, _ = power_bench.bias_back_times(data, 1.2, ENABLED)
    assert backs["vbn_cml"] > backs["vvar"] + 80e-9
    data, _ = waking(taus={"vbn_cml": 2e-9, "ibias_cp": 2e-9, "vvar": 20e-9, "vmid": 2e-9})
    backs, _ = power_bench.bias_back_times(data, 1.2, ENABLED)
    assert backs["vvar"] > backs["vbn_cml"] + 80e-9


def test_bias_that_never_reaches_its_point_fails():
    data, _ = waking(offsets={"vmid": -5e-3})
    with pytest.raises(MeasureError, match="vmid is never back"):
        power_bench.bias_back_times(data, 1.2, ENABLED)
    data, _ = waking(offsets={"vvar": +2.5e-3})
    with pytest.raises(MeasureError, match="vvar is never back"):
        power_bench.bias_back_times(data, 1.2, ENABLED)
    data, _ = waking()
    del data[power_bench.BIAS_NODES["ibias_cp"]]
    with pytest.raises(MeasureError, match="ibias_cp"):
        power_bench.bias_back_times(data, 1.2, ENABLED)
    data, _ = waking()
    data["v(en)"] = 1.2 - data["v(en)"]
    with pytest.raises(MeasureError, match="en never rises"):
        power_bench.bias_back_times(data, 1.2, ENABLED)


def divided(wrong_periods=3, wrong_cycles=20, good_periods=6, tank_hz=6.4e9, enable_at=2e-9):
    """An I tank and fb whose first periods hold wrong_cycles tank cycles and the rest 32."""
    cycle = 1 / tank_hz
    start = enable_at + 5e-9
    edges = [start]
    for _ in range(wrong_periods):
        edges.append(edges[-1] + wrong_cycles * cycle)
    first_good = edges[-1]
    for _ in range(good_periods):
        edges.append(edges[-1] + 32 * cycle)
    stop = edges[-1] + 0.5 * 32 * cycle
    time = np.arange(0.0, stop, cycle / 40)
    # the tank's zero crossings sit a quarter cycle from the fb edges
    phase = 2 * np.pi * tank_hz * (time - cycle / 4)
    data = {"time": time, "v(en)": np.clip((time - enable_at) / 100e-12, 0.0, 1.0) * 1.2,
            "v(xtop.ip)": 0.6 + 0.3 * np.sin(phase), "v(xtop.in)": 0.6 - 0.3 * np.sin(phase)}
    fb = np.zeros_like(time)
    for first, second in zip(edges, edges[1:] + [stop]):
        fb[(time >= first) & (time < first + (second - first) / 2)] = 1.2
    data["v(fb)"] = fb
    return data, first_good - (enable_at + 50e-12)


def test_divider_back_time_is_the_first_edge_of_the_counted_periods():
    data, expected = divided(wrong_periods=3, wrong_cycles=20)
    back, periods = power_bench.divider_back_time(data, 1.2)
    assert back == pytest.approx(expected, abs=20e-12)
    assert periods == 6
    data, expected = divided(wrong_periods=2, wrong_cycles=64)
    back, periods = power_bench.divider_back_time(data, 1.2)
    assert back == pytest.approx(expected, abs=20e-12)


def test_divider_that_counts_wrong_or_stops_fails():
    data, _ = divided(good_periods=3)
    with pytest.raises(MeasureError, match="never back"):
        power_bench.divider_back_time(data, 1.2)
    data, _ = divided(wrong_periods=8, wrong_cycles=16, good_periods=0)
    with pytest.raises(MeasureError, match="never back"):
        power_bench.divider_back_time(data, 1.2)
    data, _ = divided()
    del data["v(fb)"]
    with pytest.raises(MeasureError, match="fb"):
        power_bench.divider_back_time(data, 1.2)
