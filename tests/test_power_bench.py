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
