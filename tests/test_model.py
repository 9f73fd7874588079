# ==============================================================================
# tests/test_model.py    loop, noise and spur model on known answers
# ==============================================================================

import math

import numpy as np
import pytest

from ricq.model import linear, noise, spur
from ricq.model.linear import ModelError

# ------------------------------------------------------------------------------
# Textbook second-order loop
# ------------------------------------------------------------------------------

# R and C1 alone, no delay: wn^2 = Kpd Kv / (N C1), 2 zeta wn = Kpd Kv R / N
ICP, R, C1, KVCO, N, REFERENCE = 320e-6, 10e3, 56e-12, 160e6, 32, 200e6


def textbook():
    loop = linear.Loop(ICP, R, C1, 0.0, KVCO, N, REFERENCE)
    gain = loop.detector_a_per_rad * loop.vco_rad_per_s_v / N
    natural = math.sqrt(gain / C1)
    damping = gain * R / (2 * natural)
    return loop, natural, damping


def test_second_order_bandwidth():
    loop, natural, damping = textbook()
    expected = linear.second_order_bandwidth(natural, damping)
    assert linear.bandwidth_hz(loop) == pytest.approx(expected, rel=1e-4)


def test_second_order_peaking():
    loop, _, damping = textbook()
    # peak of (1 + 4 z^2 x) / ((1 - x)^2 + 4 z^2 x), x = (w / wn)^2
    x = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    peak = (1 + 4 * damping ** 2 * x) / ((1 - x) ** 2 + 4 * damping ** 2 * x)
    assert linear.peaking_db(loop) == pytest.approx(10 * math.log10(peak), abs=2e-3)


def test_bandwidth_follows_the_pump_current():
    full = linear.bandwidth_hz(linear.Loop(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE))
    quarter = linear.bandwidth_hz(linear.Loop(ICP / 4, R, C1, 1.1e-12, KVCO, N, REFERENCE))
    assert 2.5 < full / quarter < 5


def test_nominal_loop_matches_the_plan():
    loop = linear.Loop.sampled(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE)
    found = linear.figures(loop)
    assert 3.0 < found["bandwidth_mhz"] < 3.6
    assert 0.5 < found["peaking_db"] < 0.9
    assert 2.3 < found["crossover_mhz"] < 2.7
    assert 70 < found["phase_margin_deg"] < 76


def test_delay_lowers_phase_margin():
    plain = linear.Loop(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE)
    late = linear.Loop(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE, delay_s=20e-9)
    frequency, margin = linear.crossover(plain)
    assert linear.crossover(late)[1] == pytest.approx(margin - 360 * frequency * 20e-9, abs=0.5)


def test_negative_gain_is_refused():
    with pytest.raises(ModelError):
        linear.Loop(-ICP, R, C1, 0.0, KVCO, N, REFERENCE)
    with pytest.raises(ModelError):
        linear.Loop(ICP, R, C1, 0.0, float("nan"), N, REFERENCE)


# ------------------------------------------------------------------------------
# Varactor feed branch on vctrl
# ------------------------------------------------------------------------------

FEED_OHM, FEED_F = 3.34e3, 2.26e-12
SWEEP = np.logspace(4, 9, 41)


def test_feed_through_a_short_adds_its_capacitor_to_c2():
    shorted = linear.Loop.sampled(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE, feed_ohm=1e-6, feed_f=FEED_F)
    merged = linear.Loop.sampled(ICP, R, C1, 1.1e-12 + FEED_F, KVCO, N, REFERENCE)
    assert np.allclose(shorted.open_loop(SWEEP), merged.open_loop(SWEEP), rtol=1e-6)


def test_feed_without_c2_is_a_second_order_filter():
    # The pump current divides between R + C1 and the branch, and the
    # oscillator reads the branch's capacitor: a zero at R C1 and a pole at
    # (R + Rf) times C1 and Cf in series.
    loop = linear.Loop(ICP, R, C1, 0.0, KVCO, N, REFERENCE, feed_ohm=FEED_OHM, feed_f=FEED_F)
    s = 2j * math.pi * SWEEP
    series = C1 * FEED_F / (C1 + FEED_F)
    expected = (1 + s * R * C1) / (s * (C1 + FEED_F) * (1 + s * (R + FEED_OHM) * series))
    assert np.allclose(loop.tuning_impedance(s), expected, rtol=1e-9)
    node = (R + 1 / (s * C1)) * (FEED_OHM + 1 / (s * FEED_F)) / (R + 1 / (s * C1) + FEED_OHM + 1 / (s * FEED_F))
    assert np.allclose(loop.filter_impedance(s), node, rtol=1e-9)


def test_resistor_noise_reaches_the_oscillator_through_the_feed():
    loop = linear.Loop(ICP, R, C1, 0.0, KVCO, N, REFERENCE, feed_ohm=FEED_OHM, feed_f=FEED_F)
    s = 2j * math.pi * SWEEP
    expected = 1 / (s * FEED_F * (R + FEED_OHM + 1 / (s * C1) + 1 / (s * FEED_F)))
    assert np.allclose(loop.resistor_transfer(s), expected, rtol=1e-9)


def test_ripple_behind_the_feed_at_the_reference():
    loop = linear.Loop(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE, feed_ohm=FEED_OHM, feed_f=FEED_F)
    s = 2j * math.pi * REFERENCE
    ratio = abs(loop.tuning_impedance(s) / loop.filter_impedance(s))
    assert ratio == pytest.approx(1 / math.hypot(1, 2 * math.pi * REFERENCE * FEED_OHM * FEED_F), rel=1e-9)


def test_feed_lowers_phase_margin_and_raises_peaking():
    plain = linear.figures(linear.Loop.sampled(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE))
    loaded = linear.figures(linear.Loop.sampled(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE,
                                                feed_ohm=FEED_OHM, feed_f=FEED_F))
    assert 12 < plain["phase_margin_deg"] - loaded["phase_margin_deg"] < 30
    assert loaded["peaking_db"] > plain["peaking_db"] + 0.4


def test_feed_without_both_parts_is_refused():
    with pytest.raises(ModelError):
        linear.Loop(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE, feed_ohm=FEED_OHM)
    with pytest.raises(ModelError):
        linear.Loop(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE, feed_ohm=-FEED_OHM, feed_f=FEED_F)
    with pytest.raises(ModelError):
        linear.Loop(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE, feed_ohm=FEED_OHM, feed_f=float("nan"))


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def test_white_phase_noise_jitter():
    # -120 dBc/Hz from 10 kHz to 100 MHz: 2e-12 x (1e8 - 1e4) rad^2
    offsets = np.logspace(3, 9, 301)
    density = np.full_like(offsets, 2 * 10 ** (-120 / 10))
    expected = math.sqrt(2e-12 * (1e8 - 1e4)) / (2 * math.pi * 6.4e9)
    assert noise.integrated_jitter_s(offsets, density, 6.4e9) == pytest.approx(expected, rel=1e-3)


def test_jitter_of_a_falling_slope():
    # S = a / f^2 integrates to a (1/f1 - 1/f2)
    offsets = np.logspace(3, 9, 601)
    density = 1e-2 / offsets ** 2
    expected = math.sqrt(1e-2 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 6.4e9)
    assert noise.integrated_jitter_s(offsets, density, 6.4e9) == pytest.approx(expected, rel=1e-3)


def test_jitter_needs_the_whole_band():
    offsets = np.logspace(5, 9, 100)
    with pytest.raises(ModelError):
        noise.integrated_jitter_s(offsets, np.ones_like(offsets), 6.4e9)
    with pytest.raises(ModelError):
        noise.integrated_jitter_s(offsets, np.ones(5), 6.4e9)


def test_figure_of_merit():
    # -110 dBc/Hz at 1 MHz from 6.4 GHz on 10 mW
    assert noise.figure_of_merit_db(-110, 1e6, 6.4e9, 10e-3) == pytest.approx(110 + 76.124 - 10, abs=1e-3)


# ------------------------------------------------------------------------------
# Oscillator noise from the ISF
# ------------------------------------------------------------------------------

def test_constant_isf_and_white_current():
    # L = Gamma^2 S / (2 w^2) for one core
    phases = np.arange(12) / 12
    gamma = np.full(12, 2e10)
    frequencies = np.logspace(3, 10, 50)
    density = np.full((12, 50), 1e-22)
    found = noise.oscillator_phase_noise(phases, gamma, phases, frequencies, density, 6.4e9, cores=1,
                                         offsets_hz=np.array([1e6]))
    assert found[0] == pytest.approx(4e20 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_isf_is_weighted_by_the_noisy_part_of_the_cycle():
    # the noise flows only where the ISF is zero, so nothing reaches the phase
    phases = np.arange(12) / 12
    gamma = 1e10 * np.sin(2 * math.pi * phases)
    frequencies = np.logspace(3, 10, 50)
    density = np.where(np.abs(np.sin(2 * math.pi * phases))[:, None] < 1e-9, 1e-20, 0.0) * np.ones((12, 50))
    found = noise.oscillator_phase_noise(phases, gamma, phases, frequencies, density, 6.4e9, cores=1,
                                         offsets_hz=np.array([1e6]))
    assert found[0] < 1e-30


def test_too_few_kicks_are_refused():
    with pytest.raises(ModelError):
        noise.fourier_fit(np.arange(5) / 5, np.ones(5))


# ------------------------------------------------------------------------------
# Shaping
# ------------------------------------------------------------------------------

def test_oscillator_noise_is_high_passed_and_input_noise_low_passed():
    loop = linear.Loop.sampled(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE)
    offsets = np.array([1e4, 1e8])
    found = noise.shaped(loop, {"osc": ("oscillator", 1.0), "ref": ("input", 1.0)}, offsets)
    assert found["osc"][0] < 1e-4 and found["osc"][1] == pytest.approx(1.0, rel=0.05)
    assert found["ref"][0] == pytest.approx(N ** 2, rel=1e-3) and found["ref"][1] < 1.0


def test_pump_noise_refers_through_the_detector_gain():
    loop = linear.Loop.sampled(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE)
    offsets = np.array([1e4])
    found = noise.shaped(loop, {"pump": ("pump", 1e-24)}, offsets)
    assert found["pump"][0] == pytest.approx(1e-24 / (ICP / (2 * math.pi)) ** 2 * N ** 2, rel=1e-3)


def test_unknown_kind_is_refused():
    loop = linear.Loop(ICP, R, C1, 1.1e-12, KVCO, N, REFERENCE)
    with pytest.raises(ModelError):
        noise.shaped(loop, {"x": ("voltage", 1.0)}, np.array([1e6]))


def test_edge_noise_of_a_known_jitter():
    # 1e-8 V^2 flat from 100 MHz to 1.1 GHz at the input, 1e10 V/s: 1 ps rms per edge, folded white
    frequencies = np.linspace(1e6, 2e9, 2000)
    density = np.where(frequencies >= 100e6, 1e-8 / 1e9, 0.0)
    gain = np.where(frequencies <= 1.1e9, 100.0, 0.5)
    found, sigma = noise.edge_phase_noise(frequencies, density, gain, 1e10, 200e6, offsets_hz=np.array([1e6, 1e8]))
    assert sigma == pytest.approx(1e-12, rel=2e-3)
    assert found[0] == pytest.approx((2 * math.pi * 200e6) ** 2 * 2 * sigma ** 2 / 200e6, rel=1e-6)


def test_slow_edge_noise_is_taken_as_it_is():
    frequencies = np.logspace(3, 10, 701)
    density = 1e-12 * 1e3 / frequencies
    gain = np.full_like(frequencies, 10.0)
    found, _ = noise.edge_phase_noise(frequencies, density, gain, 1e10, 200e6, offsets_hz=np.array([1e4]))
    floor = 2 * np.trapezoid(density[frequencies >= 1e8], frequencies[frequencies >= 1e8]) / 1e20 / 200e6
    assert found[0] == pytest.approx((2 * math.pi * 200e6) ** 2 * (1e-13 / 1e20 + floor), rel=1e-3)


def test_coupled_input_is_referred_through_its_signal_gain():
    # the gain falls below 1 MHz as behind a coupling capacitor; the output noise is flat
    frequencies = np.logspace(3, 10, 701)
    gain = 1e4 * np.minimum(1.0, (frequencies / 1e6) ** 2)
    output = np.full_like(frequencies, 1e-14)
    plain, _ = noise.edge_phase_noise(frequencies, output / gain, gain, 1e10, 200e6,
                                      offsets_hz=np.array([1e4]))
    coupled, _ = noise.edge_phase_noise(frequencies, output / gain, gain, 1e10, 200e6, 800e6,
                                        offsets_hz=np.array([1e4]))
    assert plain[0] / coupled[0] > 50


def test_edge_noise_without_gain_fails():
    frequencies = np.logspace(3, 10, 71)
    with pytest.raises(ModelError):
        noise.edge_phase_noise(frequencies, np.ones(71), np.full(71, 0.5), 1e10, 200e6)


def test_white_switched_noise_scales_with_the_duty():
    frequencies = np.logspace(3, 11, 801)
    found = noise.switched_noise(frequencies, np.full_like(frequencies, 1e-22), 0.032, 200e6, np.array([1e6]))
    assert found[0] == pytest.approx(0.032 * 1e-22, rel=0.03)


def test_slow_switched_noise_scales_with_the_duty_squared():
    frequencies = np.logspace(3, 11, 801)
    density = np.where(frequencies < 1e6, 1e-18, 1e-40)
    found = noise.switched_noise(frequencies, density, 0.032, 200e6, np.array([1e4]))
    assert found[0] == pytest.approx(0.032 ** 2 * 1e-18, rel=1e-3)


def test_switched_noise_needs_the_harmonics():
    frequencies = np.logspace(3, 9, 61)
    with pytest.raises(ModelError):
        noise.switched_noise(frequencies, np.ones(61), 0.032, 200e6)


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def test_spur_from_a_known_ripple():
    # 1 mV at 200 MHz on 160 MHz/V: index 8e-4, sideband 4e-4
    assert spur.spur_dbc(1e-3, 160e6, 200e6) == pytest.approx(20 * math.log10(4e-4), abs=1e-9)


def test_fundamental_of_a_ripple_with_harmonics():
    period = 5e-9
    time = np.linspace(0, 3 * period, 30001)
    value = 0.6 + 2e-3 * np.sin(2 * math.pi * time / period + 0.3) + 5e-3 * np.cos(4 * math.pi * time / period)
    assert spur.harmonic_amplitude(time, value, period, period) == pytest.approx(2e-3, rel=1e-4)
    assert spur.harmonic_amplitude(time, value, period, period, order=2) == pytest.approx(5e-3, rel=1e-4)


def test_ripple_outside_the_samples_is_refused():
    time = np.linspace(0, 5e-9, 100)
    with pytest.raises(ModelError):
        spur.harmonic_amplitude(time, np.zeros(100), 1e-9, 5e-9)
    with pytest.raises(ModelError):
        spur.spur_dbc(0.0, 160e6, 200e6)


def test_fit_drops_an_error_that_alternates_from_kick_to_kick():
    phases = (0.3 + np.arange(20) / 20) % 1.0
    gamma = 1e12 * np.sin(2 * math.pi * phases) + 2e11
    drift = 2e11 * (-1.0) ** np.arange(20)
    coefficients = noise.fourier_fit(phases, gamma + drift)
    assert coefficients[0] == pytest.approx(2e11, rel=1e-9)
    assert noise.fourier_value(coefficients, phases) == pytest.approx(gamma, rel=1e-9, abs=1e-3)
