# ==============================================================================
# tests/test_blocks.py    block measurements on known signals
# ==============================================================================

import math
import pathlib

import numpy as np
import pytest

from ricq import blocks
from ricq.blocks import BlockError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def bank(band, base=2.4e-20, bits=(1.0e-22, 2.1e-22, 3.9e-22, 8.2e-22), shift=0.0):
    return (base + shift + sum(step for bit, step in enumerate(bits) if band >> bit & 1)) ** -0.5


def test_bank_fit_recovers_every_band():
    measured = {band: bank(band) for band in blocks.BIT_BANDS}
    fitted, misfit = blocks.bank_fit(measured)
    assert misfit < 1e-12
    assert fitted == pytest.approx([bank(band) for band in range(16)], rel=1e-12)


def test_bank_fit_needs_every_bit():
    with pytest.raises(BlockError):
        blocks.bank_fit({band: bank(band) for band in (0, 1, 2, 3, 5, 6)})
    with pytest.raises(BlockError):
        blocks.bank_fit({band: bank(band) for band in (0, 1, 2, 4, 8)})


def test_band_search_picks_the_nearer_code():
    # frequency falls with the bank capacitance, so rising bits lower it; use a rising table
    middle = [6.0e9 + 51e6 * band for band in range(16)]
    assert blocks.band_search(middle, 6.4e9) == 8
    assert blocks.band_search(middle, 6.37e9) == 7
    assert blocks.band_search(middle, 6.39e9) == 8
    assert blocks.band_search(middle, 5.5e9) == 0
    assert blocks.band_search(middle, 7.5e9) == 15


def test_lock_point_of_a_straight_band():
    control = (0.3, 0.6, 0.9)
    frequencies = [6.35e9 + 160e6 * (vctrl - 0.3) for vctrl in control]
    vctrl, gain = blocks.lock_point(control, frequencies, 6.4e9)
    assert vctrl == pytest.approx(0.3 + 0.05e9 / 160e6, abs=1e-9)
    assert gain == pytest.approx(160e6, rel=1e-9)


def test_lock_point_reads_the_gain_where_it_locks():
    control = (0.3, 0.6, 0.9)
    curve = np.polynomial.Polynomial([6.2e9, 300e6, -100e6])
    vctrl, gain = blocks.lock_point(control, curve(np.array(control)), curve(0.5))
    assert vctrl == pytest.approx(0.5, abs=1e-9)
    assert gain == pytest.approx(300e6 - 2 * 100e6 * 0.5, rel=1e-9)


def test_lock_point_outside_the_band_fails():
    with pytest.raises(BlockError):
        blocks.lock_point((0.3, 0.6, 0.9), (6.30e9, 6.35e9, 6.40e9), 6.45e9)
    with pytest.raises(BlockError):
        blocks.lock_point((0.3, 0.6, 0.9), (6.40e9, 6.35e9, 6.30e9), 6.35e9)


def test_full_table_keeps_measured_points_and_shifts_the_rest():
    control = (0.3, 0.6, 0.9)
    shifts = (4e-23, 0.0, -3e-23)
    measured = {(band, vctrl): bank(band, shift=shift) for band in (5, 8) for vctrl, shift in zip(control, shifts)}
    fitted = [bank(band) for band in range(16)]
    table = blocks.full_table(fitted, measured, control)
    assert table[8] == pytest.approx([measured[8, vctrl] for vctrl in control], rel=1e-12)
    assert table[12] == pytest.approx([bank(12, shift=shift) for shift in shifts], rel=1e-9)


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def kicked_crossings(shifts, period=156.25e-12, spacing=8, start=2.7e-9, count=20, chirp=0.0):
    """Rising crossings of an oscillator that each kick advances by its phase shift.

    chirp is the rise of the period in seconds per second, as while the tank
    still settles.
    """
    kicks = blocks.kick_times(start, period, count, spacing)
    stop = kicks[-1] + spacing * period
    crossings, moment = [], 2.0e-9
    while moment < stop:
        passed = sum(1 for kick in kicks if kick < moment)
        advance = sum(shifts[k] for k in range(passed))
        crossings.append(moment - advance / (2 * math.pi) * period)
        moment += period * (1 + chirp * (moment - 2.0e-9))
    return np.array(crossings), kicks


def test_kick_responses_recover_known_shifts():
    shifts = [0.01 * math.sin(2 * math.pi * k / 20) for k in range(20)]
    crossings, kicks = kicked_crossings(shifts)
    phases, responses = blocks.kick_responses(crossings, kicks, [10e-15] * 20)
    assert responses * 10e-15 == pytest.approx(shifts, abs=1e-9)
    # each kick's phase counts from the last rising crossing before it
    expected = [(kick - crossings[crossings < kick][-1]) / 156.25e-12 for kick in kicks]
    assert phases == pytest.approx(expected, abs=1e-4)


def test_kick_responses_are_blind_to_a_drifting_period():
    # the period grows by 8 fs every nanosecond, about -0.3 MHz/ns, and the kicks shift by 5 mrad
    shifts = [0.005] * 20
    crossings, kicks = kicked_crossings(shifts, chirp=8e-6)
    _, responses = blocks.kick_responses(crossings, kicks, [10e-15] * 20)
    assert responses * 10e-15 == pytest.approx(shifts, abs=2e-5)


def test_kick_responses_see_the_sign():
    crossings, kicks = kicked_crossings([-0.02] * 20)
    _, responses = blocks.kick_responses(crossings, kicks, [10e-15] * 20)
    assert np.all(responses < 0)
    assert responses * 10e-15 == pytest.approx([-0.02] * 20, abs=1e-9)


def test_alternating_kicks_read_their_own_sign():
    # a kick of negative charge that retards the phase has a positive ISF
    charges = blocks.kick_charges(20, 10e-15)
    shifts = [0.01 if charge > 0 else -0.01 for charge in charges]
    crossings, kicks = kicked_crossings(shifts)
    _, responses = blocks.kick_responses(crossings, kicks, charges)
    assert responses == pytest.approx([1e12] * 20, rel=1e-6)


def test_kick_responses_need_crossings():
    crossings, kicks = kicked_crossings([0.0] * 20)
    with pytest.raises(BlockError):
        blocks.kick_responses(crossings[:40], kicks, [10e-15] * 20)
    with pytest.raises(BlockError):
        blocks.kick_responses(crossings, kicks, [10e-15] * 19)


def test_bias_points_start_at_a_rising_crossing():
    time = np.linspace(0, 1e-9, 20001)
    angle = 2 * math.pi * 6.4e9 * time
    wave = {"time": time, "v(ip)": 0.6 + 0.5 * np.sin(angle), "v(in)": 0.6 - 0.5 * np.sin(angle),
            "v(qp)": 0.6 - 0.5 * np.cos(angle), "v(qn)": 0.6 + 0.5 * np.cos(angle)}
    for node in blocks.HELD:
        wave[f"v({node})"] = np.full_like(time, 0.05)
    phases, points = blocks.bias_points(wave, 0.1e-9, count=4)
    assert phases == pytest.approx([0, 0.25, 0.5, 0.75])
    assert [point["ip"] for point in points] == pytest.approx([0.6, 1.1, 0.6, 0.1], abs=1e-4)
    assert [point["qp"] for point in points] == pytest.approx([0.1, 0.6, 1.1, 0.6], abs=1e-4)


# ------------------------------------------------------------------------------
# Divider and buffer
# ------------------------------------------------------------------------------

def test_stage_delay_from_the_triggering_edge():
    time = np.linspace(0, 4e-9, 400001)
    clock = np.sin(2 * math.pi * 6.4e9 * time)
    # output toggles 40 ps after each falling clock crossing
    falls = np.arange(1, 30) / 6.4e9 - 0.5 / 6.4e9
    output = np.sin(math.pi * 6.4e9 * (time - 40e-12 - falls[0]))
    delay = blocks.stage_delay(time, clock, 0.0, output, 0.0, "fall", 1e-9, 1 / 6.4e9)
    assert delay == pytest.approx(40e-12, abs=0.5e-12)


def test_follow_stage_delay():
    time = np.linspace(0, 10e-9, 200001)
    clock = np.sin(2 * math.pi * 0.8e9 * time)
    output = np.sin(2 * math.pi * 0.8e9 * (time - 55e-12))
    assert blocks.stage_delay(time, clock, 0.0, output, 0.0, "follow", 2e-9, 1.25e-9) == pytest.approx(55e-12,
                                                                                                       abs=0.2e-12)


def test_trip_point_of_an_inverting_buffer():
    scale = np.linspace(0.3, 0.9, 601)
    wave = {"v-sweep": scale, "v(ref)": 1.2 / (1 + np.exp((scale - 0.57) / 0.01))}
    assert blocks.trip_point(wave, 0.6) == pytest.approx(0.57, abs=1e-4)
    wave["v(ref)"] = np.full_like(scale, 1.2)
    with pytest.raises(BlockError):
        blocks.trip_point(wave, 0.6)


# ------------------------------------------------------------------------------
# Pump and filter
# ------------------------------------------------------------------------------

def write_sweep(folder, name, values, scale):
    lines = [" v-sweep i(vhold)"] + [f" {point:.6e} {value:.6e}" for point, value in zip(scale, values)]
    (folder / f"pump_{name}.txt").write_text("\n".join(lines) + "\n")


def test_pump_currents_in_both_orders(tmp_path):
    scale = np.linspace(0.3, 0.9, 61)
    write_sweep(tmp_path, "idle", np.full_like(scale, 1e-9), scale)
    write_sweep(tmp_path, "up", 1e-9 + 330e-6 - 20e-6 * scale, scale)
    write_sweep(tmp_path, "dn", 1e-9 - 300e-6 - 40e-6 * scale, scale)
    up, dn = blocks.pump_currents(tmp_path, 0.5)
    assert up == pytest.approx(320e-6, rel=1e-6)
    assert dn == pytest.approx(320e-6, rel=1e-6)
    up, dn = blocks.pump_currents(tmp_path, 0.8)
    assert up == pytest.approx(314e-6, rel=1e-6) and dn == pytest.approx(332e-6, rel=1e-6)


def test_pump_currents_with_a_swapped_sense_fail(tmp_path):
    scale = np.linspace(0.3, 0.9, 61)
    write_sweep(tmp_path, "idle", np.zeros_like(scale), scale)
    write_sweep(tmp_path, "up", np.full_like(scale, -320e-6), scale)
    write_sweep(tmp_path, "dn", np.full_like(scale, 320e-6), scale)
    with pytest.raises(BlockError):
        blocks.pump_currents(tmp_path, 0.5)
    with pytest.raises(BlockError):
        blocks.pump_currents(tmp_path, 1.0)


def test_filter_values_from_an_admittance():
    frequency = np.logspace(3, 9, 61)
    omega = 2 * math.pi * frequency
    admittance = 1j * omega * 1.1e-12 + 1 / (10e3 + 1 / (1j * omega * 56e-12))
    wave = {"frequency": frequency, "real(i(vac))": -admittance.real, "imag(i(vac))": -admittance.imag}
    found = blocks.filter_values(wave)
    assert found["r_ohm"] == pytest.approx(10e3, rel=1e-4)
    assert found["c1_f"] == pytest.approx(56e-12, rel=1e-4)
    assert found["c2_f"] == pytest.approx(1.1e-12, rel=1e-4)


# ------------------------------------------------------------------------------
# Cold start output
# ------------------------------------------------------------------------------

def test_cold_start_figures():
    found = blocks.printed_figures((CASES / "cold_start_good.txt").read_text())
    assert found == {"cold_start_us": 15.82, "drift_margin_run_v": 0.112, "drift_margin_hold_v": 0.0468}


@pytest.mark.parametrize("case", ["cold_start_missing.txt", "cold_start_garbled.txt", "cold_start_repeat.txt"])
def test_cold_start_bad_output_fails(case):
    with pytest.raises(BlockError):
        blocks.printed_figures((CASES / case).read_text())


def test_cold_start_empty_output_fails():
    with pytest.raises(BlockError):
        blocks.printed_figures("")


# ------------------------------------------------------------------------------
# Detector and pump at lock
# ------------------------------------------------------------------------------

def ramp_clock(time, edges, vdd=1.2, ramp=50e-12, high=2.5e-9):
    value = np.zeros_like(time)
    for edge in edges:
        start = edge - ramp / 2
        value += vdd * (np.clip((time - start) / ramp, 0, 1) - np.clip((time - start - high) / ramp, 0, 1))
    return value


def detector_wave(gain=300e-6, balance=-10e-12, overlap=150e-12, delay=65e-12):
    plan = blocks.pump_plan()
    rises = [blocks.FIRST + number * blocks.PERIOD for number in range(len(plan) + 1)]
    time = np.arange(0.0, rises[-1], 1e-12)
    reference = [rise + delay for rise in rises[:-1]]
    feedback = [edge + offset for edge, offset in zip(reference, plan)]
    current = np.zeros_like(time)
    for edge, offset in zip(reference, plan):
        inside = (time >= edge) & (time < edge + 100e-12)
        current[inside] = gain * (offset - balance) / 100e-12
    pulses = [(edge, edge + overlap) for edge in reference]
    up = sum(((time >= start) & (time < stop)).astype(float) for start, stop in pulses) * 1.2
    return {"time": time, "v(ref_in)": ramp_clock(time, rises[:-1]), "v(ref)": ramp_clock(time, reference),
            "v(fb)": ramp_clock(time, feedback), "v(up)": up, "v(dn)": up.copy(), "i(vsense)": current,
            "v(vctrl)": np.full_like(time, 0.5)}, rises


def test_detector_figures_of_a_known_pump():
    wave, rises = detector_wave()
    found = blocks.detector_figures(wave, rises, 1.2)
    assert found["charge_a"] == pytest.approx(300e-6, rel=5e-3)
    assert found["balance_s"] == pytest.approx(-10e-12, abs=0.2e-12)
    assert found["overlap_s"] == pytest.approx(150e-12, abs=1e-12)
    assert found["ref_in_slew_v_per_s"] == pytest.approx(1.2 / 50e-12, rel=1e-2)
    # at the balance no net charge flows in the interpolated cycle
    assert abs(np.trapezoid(found["lock_current_a"], found["lock_time"])) < 1e-18


def test_detector_with_the_wrong_sense_fails():
    wave, rises = detector_wave(gain=-300e-6)
    with pytest.raises(BlockError):
        blocks.detector_figures(wave, rises, 1.2)


# ------------------------------------------------------------------------------
# Noise files
# ------------------------------------------------------------------------------

def test_noise_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency noise1.onoise_spectrum\n 1e3 2e-11\n 1e4 1e-11\n")
    frequency, density = blocks.noise_spectrum(good)
    assert density == pytest.approx([4e-22, 1e-22])
    edge = tmp_path / "edge.txt"
    edge.write_text(" frequency onoise inoise\n 1e3 2e-6 1e-8\n 1e4 1e-6 1e-8\n")
    _, referred, gain = blocks.edge_spectra(edge)
    assert referred == pytest.approx([1e-16, 1e-16]) and gain == pytest.approx([4e4, 1e4])
    with pytest.raises(BlockError):
        blocks.edge_spectra(good)
    with pytest.raises(BlockError):
        blocks.noise_spectrum(edge)
    with pytest.raises(blocks.MeasureError):
        blocks.noise_spectrum(tmp_path / "missing.txt")
