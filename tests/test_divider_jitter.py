# ==============================================================================
# tests/test_divider_jitter.py    tone readout and netlist reading of the divider bench
# ==============================================================================

import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from ricq.jitter_measure import band_jitter, phase_modulation, transfer_magnitude
from ricq.measure import MeasureError

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import divider_jitter                                          # noqa: E402

PERIOD = 5e-9
COUNT = 360
RECORD = COUNT * PERIOD


def modulated(tones, count=COUNT, start=20e-9, jitter=0.0, seed=1):
    """fb edges with sine phase modulation of (frequency, amplitude, phase) tones."""
    clean = start + PERIOD * np.arange(count)
    shift = sum(amplitude * np.cos(2 * math.pi * frequency * clean + phase) for frequency, amplitude, phase in tones)
    return clean + shift + np.random.default_rng(seed).normal(0.0, jitter, count)


# ------------------------------------------------------------------------------
# Phase modulation at known tones
# ------------------------------------------------------------------------------

def test_known_tone_comes_back():
    frequency = 7 / RECORD
    found = phase_modulation(modulated([(frequency, 1.5e-12, 0.7)]), [frequency])
    assert abs(found["amplitudes_s"][0]) == pytest.approx(1.5e-12, rel=0.01)
    assert np.angle(found["amplitudes_s"][0]) == pytest.approx(0.7, abs=0.01)
    assert found["residual_s"] < 1e-15


def test_two_tones_and_noise_come_apart():
    # unequal tones two bins apart, in both orders, under 200 fs of white jitter
    low, high = 5 / RECORD, 7 / RECORD
    for first, second in ((1e-12, 0.25e-12), (0.25e-12, 1e-12)):
        found = phase_modulation(modulated([(low, first, 0.0), (high, second, 1.0)], jitter=200e-15, seed=3),
                                 [low, high])
        assert abs(found["amplitudes_s"][0]) == pytest.approx(first, rel=0.06, abs=0.03e-12)
        assert abs(found["amplitudes_s"][1]) == pytest.approx(second, rel=0.06, abs=0.03e-12)
        assert found["residual_s"] == pytest.approx(200e-15, rel=0.15)


def test_twice_the_modulation_shows():
    frequency = 11 / RECORD
    small = abs(phase_modulation(modulated([(frequency, 0.5e-12, 0.0)]), [frequency])["amplitudes_s"][0])
    large = abs(phase_modulation(modulated([(frequency, 1.0e-12, 0.0)]), [frequency])["amplitudes_s"][0])
    assert large / small == pytest.approx(2.0, rel=0.01)


def test_the_wrong_frequency_reads_nothing():
    found = phase_modulation(modulated([(9 / RECORD, 1e-12, 0.0)]), [13 / RECORD])
    assert abs(found["amplitudes_s"][0]) < 0.02e-12
    assert found["residual_s"] > 0.5e-12


def test_a_fixed_pattern_and_drift_are_not_modulation():
    edges = modulated([(5 / RECORD, 1e-12, 0.0)], count=4 * COUNT) + 3e-12 * (np.arange(4 * COUNT) % 4 == 1)
    edges += 1e-15 * np.arange(4 * COUNT)
    found = phase_modulation(edges, [5 / RECORD], pattern=4)
    assert abs(found["amplitudes_s"][0]) == pytest.approx(1e-12, rel=0.01)
    assert found["residual_s"] < 1e-15


def test_a_lost_edge_fails():
    with pytest.raises(MeasureError, match="missing or extra"):
        phase_modulation(np.delete(modulated([(5 / RECORD, 1e-12, 0.0)]), 100), [5 / RECORD])


@pytest.mark.parametrize("edges", [[], [1e-9, np.nan, 3e-9], [3e-9, 2e-9, 1e-9], np.full(COUNT, 1e-9)])
def test_a_garbled_record_fails(edges):
    with pytest.raises(MeasureError):
        phase_modulation(edges, [5 / RECORD])


@pytest.mark.parametrize("frequencies", [[5 / RECORD, 6 / RECORD], [0.0], [0.5 / PERIOD], [0.5 / RECORD], [],
                                         [np.nan]])
def test_tones_that_cannot_be_read_fail(frequencies):
    with pytest.raises(MeasureError):
        phase_modulation(modulated([]), frequencies)


def test_too_many_tones_for_the_record_fail():
    frequencies = (3 + 2 * np.arange(88)) / RECORD
    with pytest.raises(MeasureError, match="too few"):
        phase_modulation(modulated([]), frequencies, pattern=4)


# ------------------------------------------------------------------------------
# Transfer between offsets and the slow band
# ------------------------------------------------------------------------------

def test_transfer_is_flat_outside_and_straight_between_the_offsets():
    values = transfer_magnitude([1e3, 1e6, math.sqrt(1e6 * 1e8), 1e8, 1e9], [1e6, 1e8], [2.0, 8.0])
    assert values == pytest.approx([2.0, 2.0, 4.0, 8.0, 8.0])


def test_white_density_through_a_flat_transfer():
    frequency = np.logspace(3, 10, 71)
    density = np.full_like(frequency, 1e-24)
    found = band_jitter(frequency, density, [2e6, 40e6], [3e-6, 3e-6], (10e3, 100e6))
    assert found == pytest.approx(3e-6 * math.sqrt(1e-24 * (100e6 - 10e3)), rel=1e-3)


def test_flicker_density_weights_the_low_offset():
    # 1/f density: each decade carries the same power, so the transfer of the two lower decades counts half
    frequency = np.logspace(3, 10, 71)
    density = 1e-16 / frequency
    low = band_jitter(frequency, density, [1e6, 1e6 * (1 + 1e-9)], [2.0, 2.0], (10e3, 100e6))
    step = band_jitter(frequency, density, [1e6 * 0.999, 1e6], [1.0, 2.0], (10e3, 100e6))
    assert low == pytest.approx(2.0 * math.sqrt(1e-16 * math.log(1e4)), rel=1e-3)
    assert step == pytest.approx(math.sqrt(1e-16 * math.log(10) * (2 * 1 + 2 * 4)), rel=0.01)


def test_a_band_outside_the_density_fails():
    frequency = np.logspace(4, 8, 41)
    with pytest.raises(MeasureError):
        band_jitter(frequency, np.ones_like(frequency), [1e6], [1.0], (1e3, 1e8))


@pytest.mark.parametrize("offsets, magnitudes", [([2e6, 1e6], [1.0, 1.0]), ([1e6], [-1.0]), ([1e6, 2e6], [1.0]),
                                                 ([0.0], [1.0])])
def test_a_garbled_transfer_fails(offsets, magnitudes):
    with pytest.raises(MeasureError):
        transfer_magnitude([1e6], offsets, magnitudes)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

CELLS = """
.subckt stage vdd vss ck_p ck_n q ratio=1
xr1  vdd  m   vss rppd w=1u l={5u*ratio} b=0   $ load
xm1  m    ck_p t  vss sg13_lv_nmos w=2u
+ l=0.13u ng=1
xcc  ck_n m   cap_cmim w=2u l=2u
xinv vdd vss m q inverter
.ends stage
.subckt inverter vdd vss a y
xn  y a vss vss sg13_lv_nmos w=1u l=0.13u
xp  y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inverter
"""

PARENT = """
.subckt ricq_divider vdd vss en vbn_cml in_p in_n fb
xdiv1  vdd vss in_p in_n d1_p stage
xdiv2  vdd vss d1_p d1_n d2_p stage
xdiv3  vdd vss d2_p d2_n d3 stage ratio=4
xlast  vdd vss d3 d3 fb stage
.ends ricq_divider
"""


def test_devices_are_read_through_every_level():
    cells = divider_jitter.subcircuits(CELLS)
    stages = divider_jitter.chain_instances(PARENT, cells)
    assert [stage["name"] for stage in stages] == ["xdiv3", "xlast"]
    devices = divider_jitter.devices_of(stages[0], cells, "xdiv3", divider_jitter.top_node)
    assert [device["path"] for device in devices] == ["xdiv3.xr1", "xdiv3.xm1", "xdiv3.xinv.xn", "xdiv3.xinv.xp"]
    assert devices[1]["nodes"] == ["xdiv3.m", "d2_p", "xdiv3.t", "0"]
    assert devices[1]["pair"] == ("m", "t")
    assert devices[2]["nodes"] == ["d3", "xdiv3.m", "0", "0"]
    assert devices[0]["parameters"] == (["ratio=1"], ["ratio=4"])


def test_an_unknown_cell_fails():
    cells = divider_jitter.subcircuits(CELLS.replace("inverter\n.ends stage", "nokit_inverter\n.ends stage"))
    stages = divider_jitter.chain_instances(PARENT, cells)
    with pytest.raises(MeasureError, match="neither"):
        divider_jitter.devices_of(stages[0], cells, "xdiv3", divider_jitter.top_node)


def test_a_chain_without_d2_fails():
    cells = divider_jitter.subcircuits(CELLS)
    with pytest.raises(MeasureError):
        divider_jitter.chain_instances(PARENT.replace("d2_p d2_n d3", "d1_p d1_n d3"), cells)


def test_an_open_subcircuit_fails():
    with pytest.raises(MeasureError):
        divider_jitter.subcircuits(".subckt stage a b\nxr1 a b vss rppd w=1u l=1u\n")


# ------------------------------------------------------------------------------
# Tone plan and edge pairing of the bench
# ------------------------------------------------------------------------------

class Stub:
    def __init__(self, names):
        self.stages = [{"name": name} for name in names]
        self.devices = []


def test_tones_sit_on_odd_bins_and_the_noisiest_devices_lowest():
    chain = Stub(["xdiv3"])
    frequency = np.logspace(3, 10, 71)
    chain.devices = [{"path": f"x.d{number}"} for number in range(60)]
    slow = {f"x.d{number}": (frequency, np.full_like(frequency, (1 + number) * 1e-24)) for number in range(60)}
    reference = {path: None for path in slow}
    plan = divider_jitter.tone_plan(chain, slow, reference, divider_jitter.TONE_RECORD)
    offsets = np.array([offset for entries in plan for entry in entries for offset in entry["offsets"]])
    bins = offsets * divider_jitter.TONE_RECORD
    assert np.allclose(bins, np.round(bins)) and np.all(np.round(bins) % 2 == 1)
    assert np.max(offsets) < divider_jitter.HALF_REFERENCE
    for entries in plan:
        run = np.sort([offset for entry in entries for offset in entry["offsets"]])
        assert np.min(np.diff(run)) >= 2 / divider_jitter.TONE_RECORD * (1 - 1e-9)
    assert sorted(entry["device"]["path"] for entries in plan for entry in entries) == sorted(slow)
    lowest = min((entry for entries in plan for entry in entries), key=lambda entry: entry["offsets"][0])
    assert lowest["device"]["path"] == "x.d59"
    # a flat density of 60e-24 A^2/Hz in a decade at 1.5 MHz, as a sine peak
    assert lowest["amplitudes"][0] == pytest.approx(math.sqrt(2 * math.log(10) * lowest["offsets"][0] * 60e-24))


def test_scaled_tones_are_relative_to_the_largest_current():
    entry = {"device": {"path": "x.m"}, "offsets": (1.5e6, 40e6), "amplitudes": (2e-9, 4e-9), "current": 100e-6}
    plain, scaled = divider_jitter.tone_waves([entry])
    assert plain == {}
    assert scaled["x.m"].startswith("2.00000e-05*sin(9.42477796e+06*time)+4.00000e-05*sin(")
    entry["current"] = None
    plain, scaled = divider_jitter.tone_waves([entry])
    assert plain["x.m"] == ["sin(0 2.00000e-09 1.50000000e+06)", "sin(0 4.00000e-09 4.00000000e+07)"]


def test_each_fb_edge_finds_the_edges_that_led_to_it():
    chain = Stub(["xdiv3", "xconv", "xdiv5"])
    fb = 30e-9 + 5e-9 * np.arange(4)
    edges = {"xdiv3": np.sort(np.concatenate([fb - 0.6e-9 + 1.25e-9 * k for k in range(-3, 1)])),
             "xconv": np.sort(np.concatenate([fb - 0.3e-9 + 2.5e-9 * k for k in range(-1, 1)])),
             "xdiv5": fb}
    found = divider_jitter.causal(edges, chain, fb)
    assert found["xconv"] == pytest.approx(fb - 0.3e-9)
    assert found["xdiv3"] == pytest.approx(fb - 0.6e-9)


def test_an_fb_edge_without_a_cause_fails():
    chain = Stub(["xdiv3", "xdiv5"])
    fb = 30e-9 + 5e-9 * np.arange(4)
    with pytest.raises(MeasureError):
        divider_jitter.causal({"xdiv3": fb[1:] - 0.6e-9, "xdiv5": fb}, chain, fb)


# ------------------------------------------------------------------------------
# White sources
# ------------------------------------------------------------------------------

WHITE_DEVICES = [{"path": "x.m_on"}, {"path": "x.m_weak"}, {"path": "x.r"}]
WHITE_DENSITY = {"x.m_on": 2e-23, "x.m_weak": 2e-23, "x.r": 2e-23}
SWITCHING = {"x.m_on": 100e-6, "x.m_weak": 5e-6, "x.r": None}


def test_white_sources_carry_the_density_relative_to_the_switching_current():
    chain = Stub(["xdiv3"])
    chain.devices = WHITE_DEVICES
    plain, scaled = divider_jitter.white_waves(chain, WHITE_DENSITY, SWITCHING, 1.0)
    # sigma = sqrt(2e-23 / (2 * 5 ps)) = 1.41421 uA, over 100 uA for the conducting device
    assert divider_jitter.NOISE_STEP == 5e-12
    assert scaled == {"x.m_on": "trrandom(2 5e-12 0 1.41421e-02 0)"}
    assert plain == {"x.m_weak": ["trrandom(2 5e-12 0 1.41421e-06 0)"], "x.r": ["trrandom(2 5e-12 0 1.41421e-06 0)"]}
    plain, scaled = divider_jitter.white_waves(chain, WHITE_DENSITY, SWITCHING, 0.0)
    assert scaled["x.m_on"] == "trrandom(2 5e-12 0 0.00000e+00 0)"


def test_held_samples_have_the_density_asked_for():
    chain = Stub(["xdiv3"])
    chain.devices = [{"path": "x.r"}]
    plain, _ = divider_jitter.white_waves(chain, {"x.r": 3e-23}, {"x.r": None}, 1.0)
    sigma = float(plain["x.r"][0].split()[3])
    step = divider_jitter.NOISE_STEP
    samples = np.random.default_rng(7).normal(0.0, sigma, 2 ** 18)
    spectrum = 2 * np.abs(np.fft.rfft(samples)) ** 2 * step / samples.size
    assert np.mean(spectrum[1:-1]) == pytest.approx(3e-23, rel=0.02)


@pytest.mark.parametrize("density, switching", [
    ({"x.m_on": 2e-23, "x.m_weak": 2e-23}, SWITCHING),
    (WHITE_DENSITY, {"x.m_on": 100e-6, "x.r": None}),
    ({**WHITE_DENSITY, "x.r": -1e-24}, SWITCHING),
    ({**WHITE_DENSITY, "x.m_on": math.nan}, SWITCHING),
    (WHITE_DENSITY, {**SWITCHING, "x.m_on": math.nan}),
    (WHITE_DENSITY, {**SWITCHING, "x.m_on": -100e-6}),
])
def test_a_missing_or_garbled_white_input_fails(density, switching):
    chain = Stub(["xdiv3"])
    chain.devices = WHITE_DEVICES
    with pytest.raises(MeasureError):
        divider_jitter.white_waves(chain, density, switching, 1.0)


def test_the_low_tones_are_counted_and_the_record_they_need_given():
    chain = Stub(["xdiv3"])
    frequency = np.logspace(3, 10, 71)
    chain.devices = [{"path": f"x.d{number}"} for number in range(82)]
    slow = {f"x.d{number}": (frequency, np.full_like(frequency, (1 + number) * 1e-24)) for number in range(82)}
    plan = divider_jitter.tone_plan(chain, slow, {path: None for path in slow}, divider_jitter.TONE_RECORD)
    below, total, needed = divider_jitter.low_tone_cover(plan, divider_jitter.TONE_RECORD)
    # 1.67 to 9.44 MHz in steps of 1.11 MHz, in each of two runs of 41
    assert (below, total) == (16, 82)
    assert needed == pytest.approx(8.4e-6)


# ------------------------------------------------------------------------------
# Scaled drain current in ngspice
# ------------------------------------------------------------------------------

LOAD = """
.subckt load a b
r1 a b 1k
.ends load
"""


def scaled_load(factor):
    chain = object.__new__(divider_jitter.Chain)
    chain.cells = divider_jitter.subcircuits(LOAD)
    stage = {"name": "xl", "nodes": ["in", "0"], "target": "load", "parameters": [], "line": ""}
    chain.devices = divider_jitter.devices_of(stage, chain.cells, "xl", divider_jitter.top_node)
    return chain.copy(stage, "xl", {}, {"xl.r1": factor})


def run_load(folder, factor, analysis):
    deck = (f"* scaled load\n{scaled_load(factor)}\nvin in 0 dc 1\nxl in 0 load__xl\n"
            f".control\nsetseed 5\n{analysis}\n.endc\n.end\n")
    (folder / "load.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "load.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_scaled_resistor_draws_more_current_for_a_positive_factor(tmp_path):
    log = run_load(tmp_path, "0.1", "op\nprint -i(vin)")
    current = float(re.search(r"-i\(vin\)\s*=\s*(\S+)", log).group(1))
    assert current == pytest.approx(1.1e-3, rel=1e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_held_relative_samples_scale_the_current_by_their_own_spread(tmp_path):
    run_load(tmp_path, "trrandom(2 5e-12 0 0.1 0)",
             "tran 1p 40n 0 2.5p\nset wr_singlescale\nwrdata load.txt -i(vin)")
    wave = np.loadtxt(tmp_path / "load.txt")
    middles = (np.arange(1, 7999) + 0.5) * 5e-12
    current = np.interp(middles, wave[:, 0], wave[:, 1])
    assert np.mean(current) == pytest.approx(1e-3, abs=0.005e-3)
    assert np.std(current) == pytest.approx(0.1e-3, rel=0.05)
