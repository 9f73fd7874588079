# ==============================================================================
# tests/test_plant.py    plant of the sequencer on known answers
# ==============================================================================

import pytest

from ricq.model.parameters import PlantParameters
from ricq.model.plant import Plant, PlantError, band_table


def plant(**changes):
    values = dict(band_hz=band_table())
    values.update(changes)
    return Plant(PlantParameters(**values))


def run(subject, cycles, en=1, preset=0, band=7, trim=16, chop=0):
    """Advances the plant and returns the times of its fb transitions."""
    edges = []
    for _ in range(cycles):
        subject.apply(en, preset, band, trim, chop)
        start = subject.time
        edges += [start + when for when, _ in subject.advance()]
    return edges


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def test_frequency_interpolates_and_holds_at_the_ends():
    table = [[6.0e9 + band * 1e7, 6.1e9 + band * 1e7, 6.3e9 + band * 1e7] for band in range(16)]
    subject = plant(band_hz=table)
    assert subject.output_hz(0, 0.45) == pytest.approx(6.05e9)
    assert subject.output_hz(3, 0.75) == pytest.approx(6.23e9)
    assert subject.output_hz(0, 0.0) == pytest.approx(6.0e9)
    assert subject.output_hz(0, 1.2) == pytest.approx(6.3e9)


def test_band_table_steps_and_span():
    table = band_table(centre_hz=6.0e9, step=0.01, span_steps=2.0)
    assert table[1][1] / table[0][1] == pytest.approx(1.01)
    assert (table[5][2] - table[5][0]) / table[5][1] == pytest.approx(0.02)


@pytest.mark.parametrize("changes", [
    dict(band_hz=[]),
    dict(band_hz=band_table()[:15]),
    dict(band_hz=[[6e9, 6.1e9, -1.0]] * 16),
    dict(band_vctrl_v=[0.3, 0.9, 0.6]),
])
def test_garbled_tables_raise(changes):
    with pytest.raises(PlantError):
        plant(**changes)


def test_drift_needs_a_hot_table():
    with pytest.raises(PlantError):
        plant().set_drift(0.5)
    subject = plant(band_hz_hot=band_table(scale=0.98))
    subject.set_drift(0.5)
    assert subject.output_hz(7, 0.6) == pytest.approx(0.99 * band_table()[7][1])


# ------------------------------------------------------------------------------
# Oscillator, preset and loop
# ------------------------------------------------------------------------------

def test_no_feedback_until_the_bias_settles():
    subject = plant()
    assert run(subject, 199, preset=1) == []
    assert len(run(subject, 2, preset=1)) > 0
    edges = run(subject, 400, preset=1)
    expected = 2 * subject.output_hz(7, 0.6) / 32 * 400 * subject.period
    assert len(edges) == pytest.approx(expected, abs=1.5)
    assert subject.vctrl == pytest.approx(0.6)


def test_loop_pulls_vctrl_the_right_way_and_locks():
    # Band 7 is 0.2 % slow at vmid, so vctrl must rise
    subject = plant()
    run(subject, 300, preset=1)
    run(subject, 1500)
    assert subject.vctrl > 0.62
    edges = run(subject, 400)
    assert len(edges) == 800
    assert subject.output_hz() == pytest.approx(6.4e9, rel=1e-5)


def test_loop_on_a_fast_band_lowers_vctrl():
    subject = plant()
    run(subject, 300, preset=1, band=8)
    run(subject, 1500, band=8)
    assert subject.vctrl < 0.45
    assert subject.output_hz() == pytest.approx(6.4e9, rel=1e-5)


# ------------------------------------------------------------------------------
# Detector and comparator
# ------------------------------------------------------------------------------

def settled(subject, trim, chop=0):
    run(subject, 20, en=0, trim=trim, chop=chop)
    return subject.detector


def test_detector_follows_the_trim_code():
    subject = plant(iq_error_code16_deg=1.0, trim_step_deg=-0.4, detector_v_per_deg=4e-3)
    assert settled(subject, 16) == pytest.approx(4e-3, rel=1e-3)
    assert settled(subject, 21) == pytest.approx(-4e-3, rel=1e-3)


def test_chopping_inverts_only_the_detector_offset():
    subject = plant(iq_error_code16_deg=1.0, detector_v_per_deg=4e-3, detector_offset_v=3e-3)
    assert settled(subject, 16, chop=0) == pytest.approx(7e-3, rel=1e-3)
    assert settled(subject, 16, chop=1) == pytest.approx(1e-3, rel=1e-3)


def test_comparator_offset_and_swap():
    subject = plant(iq_error_code16_deg=0.5, detector_v_per_deg=4e-3, comparator_offset_v=-3e-3)
    settled(subject, 16)
    assert subject.decide(swap=0) == 0
    assert subject.decide(swap=1) == 0
    subject = plant(iq_error_code16_deg=0.5, detector_v_per_deg=4e-3, comparator_offset_v=1e-3)
    settled(subject, 16)
    assert subject.decide(swap=0) == 1
    assert subject.decide(swap=1) == 0
