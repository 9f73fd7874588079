# ==============================================================================
# tests/test_loop.py    lock figures and start search on known signals
# ==============================================================================

import math

import numpy as np
import pytest

from ricq import loop, measure, qvco
from ricq.spice import SimulationError

VDD = 1.2


def clock(time, edges, high=2.5e-9, ramp=20e-12):
    """Trapezoid clock whose rising edges cross VDD/2 at the given times."""
    value = np.zeros_like(time)
    for edge in edges:
        start = edge - ramp / 2
        rising = np.clip((time - start) / ramp, 0.0, 1.0)
        falling = np.clip((time - start - high) / ramp, 0.0, 1.0)
        value += VDD * (rising - falling)
    return value


def lock_wave(offset=12e-12, wobble=0.0, supply=-15e-3, iq_deg=90.0, cycles=30):
    time = np.arange(0.0, cycles * 5e-9, 1e-12)
    reference_edges = 1e-9 + 5e-9 * np.arange(cycles - 1)
    wobbles = np.where(np.arange(len(reference_edges)) % 2 == 0, wobble, -wobble)
    angle = 2 * np.pi * 6.4e9 * time
    return {
        "time": time,
        "v(xtop.ref)": clock(time, reference_edges),
        "v(fb)": clock(time, reference_edges + offset + wobbles),
        "v(vctrl)": np.full_like(time, 0.55),
        "i(vsup)": np.full_like(time, supply),
        "v(clk_ip)": 1.0 + 0.2 * np.sin(angle),
        "v(clk_in)": 1.0 - 0.2 * np.sin(angle),
        "v(clk_qp)": 1.0 + 0.2 * np.sin(angle - np.radians(iq_deg)),
        "v(clk_qn)": 1.0 - 0.2 * np.sin(angle - np.radians(iq_deg)),
    }


# ------------------------------------------------------------------------------
# Lock figures
# ------------------------------------------------------------------------------

def test_lock_figures_of_known_wave():
    figures = loop.lock_figures(lock_wave(offset=12e-12, wobble=3e-12), VDD)
    assert figures["phase_error_ps"] == pytest.approx(12.0, abs=0.3)
    assert figures["phase_wander_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["vctrl_v"] == pytest.approx(0.55)
    assert figures["iq_phase_deg"] == pytest.approx(90.0, abs=0.5)
    assert figures["output_ghz"] == pytest.approx(6.4, rel=1e-4)


def test_lock_figures_sign_of_early_feedback():
    figures = loop.lock_figures(lock_wave(offset=-30e-12), VDD)
    assert figures["phase_error_ps"] == pytest.approx(-30.0, abs=0.3)


def test_lock_figures_catch_wrong_quadrature_order():
    figures = loop.lock_figures(lock_wave(iq_deg=-90.0), VDD)
    assert figures["iq_phase_deg"] == pytest.approx(-90.0, abs=0.5)


def test_lock_figures_need_the_reference():
    wave = lock_wave()
    del wave["v(xtop.ref)"]
    with pytest.raises(KeyError):
        loop.lock_figures(wave, VDD)


def test_lock_figures_refuse_a_dead_feedback():
    wave = lock_wave()
    wave["v(fb)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        loop.lock_figures(wave, VDD)


def test_start_offset_reads_the_chosen_edge():
    wave = lock_wave(offset=250e-12, cycles=6)
    assert loop.start_offset(wave, VDD, 11.25e-9) == pytest.approx(250e-12, abs=2e-12)


def test_settling_time_takes_last_exit():
    times = np.arange(10) * 5e-9
    offsets = np.array([250, 120, 40, -25, 15, 30, 5, 2, 1, 0]) * 1e-12
    assert loop.settling_time(times, offsets) == pytest.approx(30e-9)
    assert loop.settling_time(times, offsets[::-1]) == math.inf


# ------------------------------------------------------------------------------
# Start search
# ------------------------------------------------------------------------------

class FakeSetup:
    vdd = VDD


def fake_band(monkeypatch, gain=180e6, low=5.98e9, step=0.0083):
    def band_point(setup, band, vctrl, trim=16):
        return low * (1 + step) ** band + gain * (vctrl - 0.6), 1.0
    monkeypatch.setattr(loop, "band_point", band_point)


def test_find_start_lands_on_target(monkeypatch):
    fake_band(monkeypatch)
    start = loop.find_start(FakeSetup(), 6.4e9, log=lambda text: None)
    frequency = 5.98e9 * 1.0083 ** start["band"] + 180e6 * (start["vctrl"] - 0.6)
    assert frequency == pytest.approx(6.4e9, rel=1e-6)
    assert start["gain_hz_per_v"] == pytest.approx(180e6, rel=1e-3)
    assert 0.3 <= start["vctrl"] <= 0.9


def test_find_start_refuses_falling_tuning(monkeypatch):
    fake_band(monkeypatch, gain=-180e6)
    with pytest.raises(SimulationError):
        loop.find_start(FakeSetup(), 6.4e9, log=lambda text: None)


def test_find_start_refuses_unreachable_target(monkeypatch):
    fake_band(monkeypatch)
    with pytest.raises(SimulationError):
        loop.find_start(FakeSetup(), 9.0e9, log=lambda text: None)


# ------------------------------------------------------------------------------
# Band figures
# ------------------------------------------------------------------------------

CONTROL = (0.3, 0.6, 0.9)


def band_table(centres, span):
    """Bands that tune linearly over span between the ends of the window."""
    return {(band, vctrl): centre + span * (vctrl - 0.6) / 0.6
            for band, centre in enumerate(centres) for vctrl in CONTROL}


def test_band_figures_of_known_table():
    centres = [6.0e9 + 50e6 * band for band in range(16)]
    figures = qvco.band_figures(band_table(centres, 100e6), CONTROL)
    assert figures["band_low_ghz"] == pytest.approx(5.95)
    assert figures["band_high_ghz"] == pytest.approx(6.80)
    # Each band spans 100 MHz against a 50 MHz spacing: one step of overlap
    assert figures["overlap_steps"] == pytest.approx(1.0)
    assert figures["span_min_steps"] == pytest.approx(2.0)


@pytest.mark.parametrize("narrow", [3, 12])
def test_band_figures_take_the_worst_overlap(narrow):
    centres = [6.0e9 + 50e6 * band for band in range(16)]
    centres[narrow + 1] += 30e6
    figures = qvco.band_figures(band_table(centres, 100e6), CONTROL)
    # 20 MHz of overlap over an 80 MHz spacing; the next pair overlaps by 4 steps
    assert figures["overlap_steps"] == pytest.approx(0.25)


def test_band_figures_refuse_a_missing_band():
    table = band_table([6.0e9 + 50e6 * band for band in range(16)], 50e6)
    for vctrl in CONTROL:
        del table[7, vctrl]
    with pytest.raises(measure.MeasureError):
        qvco.band_figures(table, CONTROL)


def test_band_figures_read_swapped_bands_negative():
    centres = [6.0e9 + 50e6 * band for band in range(16)]
    centres[4], centres[5] = centres[5], centres[4]
    # Band 5 lands below band 4: the pair reads (50 + 50) / -50
    assert qvco.band_figures(band_table(centres, 50e6), CONTROL)["overlap_steps"] == pytest.approx(-2.0)

def test_detector_state_pairs_edges():
    assert loop.detector_state(False, False, [1.0], [1.2], 2.0) == (False, False)
    assert loop.detector_state(False, False, [], [1.2], 2.0) == (False, True)
    assert loop.detector_state(False, False, [1.0], [], 2.0) == (True, False)
    assert loop.detector_state(False, True, [1.0], [], 2.0) == (False, False)
    assert loop.detector_state(False, True, [1.0], [1.5], 2.0) == (False, True)
    assert loop.detector_state(False, False, [1.0], [1.2], 1.1) == (True, False)


def held(first_edge, edges, up=False, dn=False, path=88e-12):
    return {"first_edge": first_edge, "edges": np.array(edges), "path": path, "up": up, "dn": dn}


def test_reference_train_leads_the_first_edge():
    starts, release = loop.reference_train(held(4.05e-9, [4.05e-9, 9.05e-9]))
    assert starts[-1] + 88e-12 == pytest.approx(4.05e-9 - 250e-12)
    assert release == pytest.approx(4.05e-9 - 250e-12 - 1e-9)
    assert len(starts) == 1


def test_reference_train_clears_a_detector_that_powered_up_in_dn():
    starts, _ = loop.reference_train(held(4.05e-9, [4.05e-9, 9.05e-9], dn=True))
    assert len(starts) == 2
    assert starts[0] == pytest.approx(0.1e-9)
    assert starts[-1] + 88e-12 == pytest.approx(3.8e-9)


def test_reference_train_meets_early_feedback_edges():
    starts, _ = loop.reference_train(held(9.05e-9, [4.05e-9, 9.05e-9]))
    at_detector = np.array(starts) + 88e-12
    assert at_detector == pytest.approx([3.8e-9, 8.8e-9])


def test_reference_train_clears_after_a_feedback_edge_of_the_start():
    # Powered up in dn, then the divider gives an edge at 1.2 ns while it
    # starts: only a reference edge after that one leaves the detector idle.
    starts, release = loop.reference_train(held(5.82e-9, [1.2e-9, 5.82e-9, 10.82e-9], dn=True))
    at_detector = np.array(starts) + 88e-12
    assert at_detector == pytest.approx([1.5e-9, 5.57e-9])
    assert loop.detector_state(False, True, at_detector[:-1], [1.2e-9, 5.82e-9], release) == (False, False)


def test_reference_train_refuses_an_impossible_start():
    with pytest.raises(SimulationError):
        loop.reference_train(held(0.3e-9, [0.3e-9], dn=True))


def test_edge_trajectory_starts_at_the_first_edge():
    # Reference every 5 ns from 1 ns; feedback 100 ps late, then 20 ps early from 11 ns on
    time = np.arange(0, 30001) * 1e-12
    reference_edges = 1e-9 + 5e-9 * np.arange(6)
    feedback_edges = reference_edges + np.where(reference_edges < 11e-9, 100e-12, -20e-12)

    def square(edges):
        high = np.zeros(time.size, dtype=bool)
        for edge in edges:
            high |= (time >= edge) & (time < edge + 2.5e-9)
        return np.where(high, 1.2, 0.0)

    wave = {"time": time, "v(xtop.ref)": square(reference_edges), "v(fb)": square(feedback_edges)}
    times, offsets = loop.edge_trajectory(wave, 1.2)
    assert len(times) == 6
    times, offsets = loop.edge_trajectory(wave, 1.2, start=11.02e-9)
    assert times * 1e9 == pytest.approx([11.0, 16.0, 21.0, 26.0], abs=2e-3)
    assert offsets * 1e12 == pytest.approx([-20.0] * 4, abs=2.0)


# ------------------------------------------------------------------------------
# Held runs: cycle count and divider edge
# ------------------------------------------------------------------------------

def test_cycles_between_counts_fractions():
    time = np.arange(0.0, 10e-9, 1e-12)
    clock = np.sin(2 * np.pi * 6.4e9 * time)
    assert loop.cycles_between(time, clock, 1.0e-9, 6.0e-9) == pytest.approx(32.0, abs=1e-3)
    assert loop.cycles_between(time, clock, 1.0e-9, 1.5e-9) == pytest.approx(3.2, abs=1e-3)


def test_cycles_between_refuses_a_short_clock():
    time = np.arange(0.0, 10e-9, 1e-12)
    clock = np.where(time < 4e-9, np.sin(2 * np.pi * 6.4e9 * time), 0.0)
    with pytest.raises(measure.MeasureError):
        loop.cycles_between(time, clock, 1e-9, 6e-9)


def held_wave(frequency=6.401e9, cycles=6):
    time = np.arange(0.0, cycles * 5e-9, 1e-12)
    angle = 2 * np.pi * frequency * time
    return {
        "time": time,
        "v(xtop.ref)": clock(time, 1.088e-9 + 5e-9 * np.arange(cycles)),
        "v(clk_ip)": 1.0 + 0.2 * np.sin(angle),
        "v(clk_in)": 1.0 - 0.2 * np.sin(angle),
    }


@pytest.mark.parametrize("frequency", [6.3936e9, 6.4064e9])
def test_counted_frequency_of_known_clock(frequency):
    counted = loop.counted_frequency(held_wave(frequency), VDD, 2e-9, periods=3)
    assert counted == pytest.approx(frequency, rel=2e-6)


def test_counted_frequency_refuses_a_dying_tank():
    wave = held_wave()
    decay = np.exp(-wave["time"] / 2e-9)
    wave["v(clk_ip)"] = 1.0 + (wave["v(clk_ip)"] - 1.0) * decay
    wave["v(clk_in)"] = 1.0 + (wave["v(clk_in)"] - 1.0) * decay
    with pytest.raises(measure.MeasureError):
        loop.counted_frequency(wave, VDD, 2e-9, periods=3)


def test_counted_frequency_needs_the_periods():
    with pytest.raises(measure.MeasureError):
        loop.counted_frequency(held_wave(cycles=3), VDD, 2e-9, periods=5)


def test_rise_time_of_a_ramp():
    time = np.arange(0.0, 10e-9, 1e-12)
    value = clock(time, [2e-9, 7e-9], ramp=60e-12)
    assert loop.rise_time(time, value, 0.0, VDD, 0.0, 10e-9) == pytest.approx(48e-12, abs=1e-12)


def test_divider_delay_reads_the_lag_after_the_clock():
    time = np.arange(0.0, 6e-9, 0.5e-12)
    oscillator = np.sin(2 * np.pi * 6.4e9 * time)
    edges = np.array([1.25, 3.75]) * 1e-9 + 60e-12
    output = clock(time, edges, high=1.25e-9)
    assert loop.divider_delay(time, oscillator, output, VDD / 2, 0.5e-9, 6e-9) == pytest.approx(60e-12, abs=0.5e-12)


# ------------------------------------------------------------------------------
# Control node and pump
# ------------------------------------------------------------------------------

def control_admittance(frequency, r=10e3, c1=56e-12, c2=1.2e-12, feed_r=3.5e3, feed_c=1.1e-12):
    omega = 2j * np.pi * frequency
    return omega * c2 + 1 / (r + 1 / (omega * c1)) + 1 / (feed_r + 1 / (omega * feed_c))


def test_control_fit_of_known_network():
    frequency = np.logspace(3, 8.5, 56)
    fit = loop.control_fit(frequency, control_admittance(frequency, c1=28e-12))
    assert fit["r_ohm"] == pytest.approx(10e3, rel=1e-3)
    assert fit["c1_f"] == pytest.approx(28e-12, rel=1e-3)
    assert fit["c2_f"] == pytest.approx(1.2e-12, rel=1e-2)
    assert fit["feed_ohm"] == pytest.approx(3.5e3, rel=1e-2)
    assert fit["feed_f"] == pytest.approx(1.1e-12, rel=1e-2)


def test_control_fit_is_judged_up_to_the_jitter_band():
    # 150 Ohm in series with 0.5 pF is a plain capacitor to the fit below
    # 100 MHz and a loss of 3 to 4 % of the admittance at 300 MHz
    frequency = np.logspace(3, 8.5, 56)
    extra = 1 / (150 + 1 / (2j * np.pi * frequency * 0.5e-12))
    fit = loop.control_fit(frequency, control_admittance(frequency) + extra)
    assert fit["fit_error"] < 0.01 and 0.03 < fit["fit_error_sweep"] < 0.04
    bump = np.where((frequency > 8e6) & (frequency < 1.2e7), 0.05 * np.abs(control_admittance(frequency)), 0.0)
    with pytest.raises(measure.MeasureError):
        loop.control_fit(frequency, control_admittance(frequency) + bump)


def test_control_fit_refuses_a_leaking_node():
    frequency = np.logspace(3, 8.5, 56)
    with pytest.raises(measure.MeasureError):
        loop.control_fit(frequency, control_admittance(frequency) + 4e-5)


def test_control_fit_refuses_a_short_sweep():
    with pytest.raises(measure.MeasureError):
        loop.control_fit([1e3, 1e4], control_admittance(np.array([1e3, 1e4])))


PUMP_LOG = "Doing analysis\nidle = 1.2e-09\nsource = 3.142e-04\nNote\nsink = -3.139e-04\n"


def test_pump_currents_from_the_log():
    up, dn = loop.pump_currents(PUMP_LOG)
    assert up == pytest.approx(314.2e-6, rel=1e-4)
    assert dn == pytest.approx(313.9e-6, rel=1e-4)


@pytest.mark.parametrize("log", [PUMP_LOG.replace("sink", "sunk"), PUMP_LOG.replace("3.142e-04", "-3.142e-04"),
                                 PUMP_LOG.replace("1.2e-09", "nan")])
def test_pump_currents_refuse_a_garbled_log(log):
    with pytest.raises(measure.MeasureError):
        loop.pump_currents(log)


# ------------------------------------------------------------------------------
# Step response and comparison
# ------------------------------------------------------------------------------

def test_odd_even_split_step_and_drift():
    decay = 30e-12 * 0.8 ** np.arange(11)
    drift = -0.4e-12 * np.arange(11)
    step, common = loop.odd_even(decay + drift, -decay + drift)
    assert step == pytest.approx(decay)
    assert common == pytest.approx(drift)


def test_odd_even_refuses_swapped_runs():
    decay = 30e-12 * 0.8 ** np.arange(11)
    with pytest.raises(measure.MeasureError):
        loop.odd_even(-decay, decay)


def test_correction_sign():
    assert loop.correction_pct(30e-12 * 0.8 ** np.arange(11)) == pytest.approx(100 * (1 - 0.8 ** 10))
    assert loop.correction_pct(30e-12 * 1.05 ** np.arange(11)) == pytest.approx(100 * (1 - 1.05 ** 10))
    assert loop.correction_pct(np.full(11, 30e-12)) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        loop.correction_pct(np.full(10, 30e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_gap_takes_the_worst_edge(order):
    run = np.array([250, 200, 150, 100, 50]) * 1e-12
    model = run + np.array([0, 5, -30, 10, 0])[::order] * 1e-12
    assert loop.largest_gap_pct(run, model, 250e-12) == pytest.approx(12.0)


def test_count_error_and_farthest_in_both_orders():
    assert loop.count_error([32, 32, 31, 32]) == 1
    assert loop.count_error([32, 34, 32][::-1]) == 2
    assert loop.farthest([88.0, 93.5], 90.0) == 93.5
    assert loop.farthest([93.5, 88.0], 90.0) == 93.5
    assert loop.farthest([91.0, -89.0], 90.0) == -89.0
    with pytest.raises(measure.MeasureError):
        loop.count_error([])


def test_locate_band_bisects_at_mid_control(monkeypatch):
    seen = []

    def band_point(setup, band, vctrl, trim=16, settle=6e-9, measure_time=3e-9):
        seen.append(band)
        return 5.98e9 * 1.0083 ** band + 180e6 * (vctrl - 0.6), 1.0
    monkeypatch.setattr(loop, "band_point", band_point)
    start = loop.locate_band(FakeSetup(), 6.4e9, gain_hz_per_v=180e6, log=lambda text: None)
    assert start["band"] == 8
    frequency = 5.98e9 * 1.0083 ** 8 + 180e6 * (start["vctrl"] - 0.6)
    assert frequency == pytest.approx(6.4e9, rel=1e-6)
    assert len(seen) == len(set(seen)) <= 5


# ------------------------------------------------------------------------------
# Static offset of the detector and pump
# ------------------------------------------------------------------------------

def offset_wave(lock=-8e-12, current=320e-6, sign=1.0):
    time = np.arange(0.0, 40e-9, 1e-12)
    reference_edges = 1e-9 + 5e-9 * np.arange(len(loop.OFFSET_PLAN))
    offsets = np.array(loop.OFFSET_PLAN) + 4e-12
    pump = np.zeros_like(time)
    for edge, offset in zip(reference_edges, offsets):
        # Net charge current * (offset - lock), spread over 0.5 ns after the edge
        pump += np.where((time >= edge) & (time < edge + 0.5e-9), sign * current * (offset - lock) / 0.5e-9, 0.0)
    return {"time": time, "v(ref)": clock(time, reference_edges), "v(fb)": clock(time, reference_edges + offsets),
            "i(vhold)": pump}


@pytest.mark.parametrize("lock", [-8e-12, 5e-12])
def test_static_offset_of_known_charges(lock):
    offset, slope = loop.static_offset(offset_wave(lock), VDD)
    assert offset == pytest.approx(lock, abs=0.05e-12)
    assert slope == pytest.approx(320e-6, rel=1e-2)


def test_static_offset_refuses_a_crossed_pump():
    with pytest.raises(measure.MeasureError):
        loop.static_offset(offset_wave(sign=-1.0), VDD)


def test_static_offset_needs_every_reference_edge():
    wave = offset_wave()
    wave["v(ref)"] = np.where(wave["time"] > 20e-9, 0.0, wave["v(ref)"])
    with pytest.raises(measure.MeasureError):
        loop.static_offset(wave, VDD)


def test_overlap_width_of_known_pulses():
    time = np.arange(0.0, 20e-9, 1e-12)
    up = clock(time, [1e-9, 6e-9, 11e-9], high=180e-12)
    dn = clock(time, [1.04e-9, 6.04e-9, 11.04e-9], high=140e-12)
    assert loop.overlap_width(time, up, dn, VDD / 2, 3) == pytest.approx(140e-12, abs=1e-12)
    assert loop.overlap_width(time, dn, up, VDD / 2, 3) == pytest.approx(140e-12, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        loop.overlap_width(time, up, np.zeros_like(time), VDD / 2, 3)


# ------------------------------------------------------------------------------
# Settled start
# ------------------------------------------------------------------------------

def test_settled_kick_is_about_the_common_mode():
    text = loop.settled_kick((0.53, 0.52))
    values = dict(item.split("=") for item in text.split())
    assert float(values["v(xtop.ip)"]) - float(values["v(xtop.in)"]) == pytest.approx(loop.KICK_V)
    assert (float(values["v(xtop.ip)"]) + float(values["v(xtop.in)"])) / 2 == pytest.approx(0.53)
    assert float(values["v(xtop.qp)"]) == pytest.approx(0.52)
    assert float(values["v(xtop.qn)"]) == pytest.approx(0.52)


# ------------------------------------------------------------------------------
# Settling run windows
# ------------------------------------------------------------------------------

def test_mean_ending_at_takes_the_window_before_the_mark():
    offsets = np.arange(100) * 1e-12
    assert loop.mean_ending_at(offsets, 59, 20) == pytest.approx(49.5e-12)
    assert loop.mean_ending_at(offsets, 99) == pytest.approx(89.5e-12)
    assert loop.mean_ending_at(-offsets, 19, 20) == pytest.approx(-9.5e-12)


@pytest.mark.parametrize("last", [18, 100, -1])
def test_mean_ending_at_needs_a_whole_window(last):
    with pytest.raises(measure.MeasureError):
        loop.mean_ending_at(np.zeros(100), last, 20)


def test_mean_ending_at_refuses_a_garbled_offset():
    offsets = np.zeros(40)
    offsets[30] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.mean_ending_at(offsets, 39, 20)
    assert loop.mean_ending_at(offsets, 29, 20) == 0.0
