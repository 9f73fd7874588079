# ==============================================================================
# ricq/qvco.py    QVCO band figures, quadrature order and trim runs
# ==============================================================================

import numpy as np

from ricq import loop, measure


# ------------------------------------------------------------------------------
# Band table figures
# ------------------------------------------------------------------------------

def band_figures(table, control):
    """Coverage and overlap of a band table {(band, vctrl): Hz}.

    Band codes rise with frequency. The overlap of two neighbours is the top of
    the lower band less the bottom of the upper one, as a share of the spacing
    of their centres (the middle control point).
    """
    low, middle, high = control[0], control[len(control) // 2], control[-1]
    bands = sorted({band for band, _ in table})
    if bands != list(range(bands[0], bands[-1] + 1)) or len(bands) < 2:
        raise measure.MeasureError(f"band table holds bands {bands}")
    overlaps = []
    spans = []
    for band in bands:
        spans.append(table[band, high] - table[band, low])
        if spans[-1] <= 0:
            raise measure.MeasureError(f"band {band} does not tune upwards")
    for lower, upper in zip(bands[:-1], bands[1:]):
        spacing = table[upper, middle] - table[lower, middle]
        if spacing <= 0:
            raise measure.MeasureError(f"band {upper} is not above band {lower}")
        overlaps.append((table[lower, high] - table[upper, low]) / spacing)
    steps = [(table[upper, middle] - table[lower, middle]) / table[lower, middle]
             for lower, upper in zip(bands[:-1], bands[1:])]
    spacings = [table[upper, middle] - table[lower, middle] for lower, upper in zip(bands[:-1], bands[1:])]
    return {
        "band_low_ghz": table[bands[0], low] / 1e9,
        "band_high_ghz": table[bands[-1], high] / 1e9,
        "overlap_steps": min(overlaps),
        "step_min_pct": 100 * min(steps),
        "step_max_pct": 100 * max(steps),
        "span_min_steps": min(span / spacing for span, spacing in zip(spans, spacings + spacings[-1:])),
    }


# ------------------------------------------------------------------------------
# Quadrature order and trim
# ------------------------------------------------------------------------------

def injection(sense, frequency, amplitude=12e-3, rise=0.5e-9, hold=4e-9, fade=1e-9):
    """Bench currents that force I and Q into one order, then fade out.

    sense +1 forces Q to lag I (the design order), -1 forces it to lead.
    """
    envelope = (f"(time < {rise:g} ? time / {rise:g} : (time < {hold:g} ? 1 : "
                f"(time < {hold + fade:g} ? ({hold + fade:g} - time) / {fade:g} : 0)))")
    angle = f"2 * pi * {frequency:.6e} * time"
    return (f"bforce_i xtop.in xtop.ip i = {amplitude:g} * {envelope} * cos({angle})\n"
            f"bforce_q xtop.qn xtop.qp i = {sense} * {amplitude:g} * {envelope} * sin({angle})\n")


def tank_phase(wave, start, stop):
    time = wave["time"]
    i_diff = wave["v(xtop.ip)"] - wave["v(xtop.in)"]
    q_diff = wave["v(xtop.qp)"] - wave["v(xtop.qn)"]
    return measure.delay_degrees(time, i_diff, q_diff, 0.0, start, stop)


TANK = ("v(xtop.ip)", "v(xtop.in)", "v(xtop.qp)", "v(xtop.qn)")


def forced_order(setup, band, sense, vctrl=None, stop=20e-9):
    """Quadrature delay while forced into one order and after the force is gone."""
    vctrl = setup.vdd / 2 if vctrl is None else vctrl
    deck = loop.top_deck(setup, f"quadrature order forced {sense:+d}", band, loop.MID_TRIM, stop,
                         forced_vctrl=vctrl, saved=TANK)
    deck = deck.replace(".ic ", injection(sense, 6.4e9) + ".ic ", 1)
    _, cpu = setup.run(deck, f"order_{'lag' if sense > 0 else 'lead'}")
    wave = measure.load_wrdata(setup.folder / "wave.txt")
    return sense, tank_phase(wave, 1e-9, 4e-9), tank_phase(wave, stop - 5e-9, stop), cpu


def trim_point(setup, band, code, vctrl=None, settle=8e-9, measure_time=4e-9):
    """Tank quadrature delay at one trim code."""
    vctrl = setup.vdd / 2 if vctrl is None else vctrl
    stop = settle + measure_time
    deck = loop.top_deck(setup, f"trim code {code}", band, code, stop, forced_vctrl=vctrl, saved=TANK)
    _, cpu = setup.run(deck, f"trim{code:02d}")
    wave = measure.load_wrdata(setup.folder / "wave.txt")
    return tank_phase(wave, settle, stop), cpu
