#!/usr/bin/env python3
# ==============================================================================
# benches/cp_bench.py    charge pump, loop filter and bias
# ==============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import bench, blocks, cp_measure  # noqa: E402
from ricq.measure import MeasureError, average, load_wrdata  # noqa: E402
from ricq.spice import ROOT, Setup, transient  # noqa: E402

DESCRIPTION = "ricq charge pump and loop filter at one corner"

WINDOW = (0.30, 0.45, 0.60, 0.75, 0.90)
EDGE = 50e-12
SINGLE = 250e-12
OVERLAP = 150e-12
# Pulses sit 15 ns apart so that the dummy buffer recovers in between.
PULSE_UP, PULSE_DN, PULSE_BOTH, PULSE_STOP = 3e-9, 18e-9, 33e-9, 48e-9
STEP_AFTER = 1e-9
MAX_STEP = "2p"

PRESET_START = 100e-9
PRESET_STOP = 8e-6
PRESET_FROM = 0.2
PRESET_BAND = 10e-3
# The mirror gate is held low in preset and recharges from 40 uA at release.
RELEASE = 20e-9
RELEASE_STOP = 300e-9
RELEASE_BAND = 1e-3

FILTER = {"r_ohm": 9e3, "c1_pf": 84.0, "c2_pf": 0.3}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def pwl(pulses, vdd, inverted=False):
    """PWL corners of a 0 to vdd signal with 50 % points at each (start, width)."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for start, width in pulses:
        points += [(start - EDGE / 2, low), (start + EDGE / 2, high),
                   (start + width - EDGE / 2, high), (start + width + EDGE / 2, low)]
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def drive(state, vdd, inverted=False):
    """Source value for a detector output: False, True or a list of pulses."""
    if isinstance(state, list):
        return pwl(state, vdd, inverted)
    return f"{(vdd if state != inverted else 0.0):g}"


def circuit(setup, up, dn, preset="0"):
    """Bias, pump and drivers; vctrl is left to the caller."""
    vdd = setup.vdd
    sources = {"up": drive(up, vdd), "up_b": drive(up, vdd, True),
               "dn": drive(dn, vdd), "dn_b": drive(dn, vdd, True)}
    return setup.includes() + f"""
* supplies, kept apart to split the current
vbias vdd_bias 0 {{vdd}}
vpump vdd_pump 0 {{vdd}}

{bench.bias_lines("vdd_bias")}
* detector outputs through 50 Ohm
vup   src_up   0 {sources['up']}
vupb  src_up_b 0 {sources['up_b']}
vdn   src_dn   0 {sources['dn']}
vdnb  src_dn_b 0 {sources['dn_b']}
rup   src_up   up   50
rupb  src_up_b up_b 50
rdn   src_dn   dn   50
rdnb  src_dn_b dn_b 50
vpre  src_pre  0 {preset}
rpre  src_pre  preset 50

xcp vdd_pump 0 ibias up up_b dn dn_b preset vmid_cp vpump ricq_cp
vsense vpump vctrl 0
vmidsense vmid_cp vmid 0
"""


def static_deck(setup):
    """Currents into a held vctrl with the pump at rest, UP on and DN on."""
    deck = "* pump currents over the control window\n" + circuit(setup, False, False)
    first, last, step = WINDOW[0], WINDOW[-1], WINDOW[1] - WINDOW[0]
    return deck + f"""
vhold vctrl 0 {first}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
dc vhold {first} {last} {step:.4f}
wrdata cp_idle.txt i(vhold) i(vpump)
alter vup dc={setup.vdd}
alter vupb dc=0
dc vhold {first} {last} {step:.4f}
wrdata cp_up.txt i(vhold) i(vpump)
alter vup dc=0
alter vupb dc={setup.vdd}
alter vdn dc={setup.vdd}
alter vdnb dc=0
dc vhold {first} {last} {step:.4f}
wrdata cp_dn.txt i(vhold) i(vpump)
.endc
.end
"""


def pulse_deck(setup, vctrl, held, name, preset="0"):
    """Held vctrl: a 250 ps UP pulse, a 250 ps DN pulse and a 150 ps overlap in turn.
    On the filter: the overlap alone."""
    if held:
        up = [(PULSE_UP, SINGLE), (PULSE_BOTH, OVERLAP)]
        dn = [(PULSE_DN, SINGLE), (PULSE_BOTH, OVERLAP)]
        stop = PULSE_STOP
        load = f"vhold vctrl 0 {vctrl}\n"
    else:
        up = dn = [(PULSE_UP, OVERLAP)]
        stop = PULSE_DN
        load = f"xlf vctrl 0 ricq_lf\n.ic v(vctrl)={vctrl} v(xlf.zero)={vctrl}\n"
    deck = f"* pump pulses at vctrl {vctrl} V\n" + circuit(setup, up, dn, preset) + load
    return deck + transient("1p", stop, MAX_STEP, ["i(vsense)", "i(vmidsense)", "v(vctrl)", "v(up)", "v(dn)"], name)


def release_deck(setup):
    """Preset held from the operating point, then released with vctrl held."""
    vdd = setup.vdd
    preset = f"pwl(0 {vdd:g} {RELEASE - EDGE / 2:.6e} {vdd:g} {RELEASE + EDGE / 2:.6e} 0)"
    deck = "* preset release at vctrl 0.6 V\n" + circuit(setup, False, False, preset)
    return deck + "vhold vctrl 0 0.6\n" + transient("0.1n", RELEASE_STOP, "0.5n", ["v(xcp.dn_gate)", "v(preset)"],
                                                     "cp_release")


def preset_deck(setup):
    deck = "* preset from 0.2 V\n" + circuit(setup, False, False,
                                            pwl([(PRESET_START, 1.0)], setup.vdd))
    return deck + f"""
xlf vctrl 0 ricq_lf
.ic v(vctrl)={PRESET_FROM} v(xlf.zero)={PRESET_FROM}
""" + transient("1n", PRESET_STOP, "5n", ["v(vctrl)", "v(vmid)", "v(preset)"], "cp_preset")


def filter_deck(setup):
    """Admittance of the filter alone and of the pump at rest on vctrl."""
    deck = "* filter and pump admittance\n" + circuit(setup, False, False)
    return deck + """
vac vctrl 0 dc 0.6 ac 1
vfil  fin 0 dc 0 ac 1
xlf   fin 0 ricq_lf
.options method=trap
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 1g
wrdata cp_filter.txt real(i(vfil)) imag(i(vfil)) real(i(vac)) imag(i(vac))
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def sweep(path):
    wave = load_wrdata(path)
    scale = next(iter(wave))
    points = wave[scale]
    if len(points) != len(WINDOW) or not np.allclose(points, WINDOW, atol=1e-6):
        raise MeasureError(f"{path.name}: sweep points {points} are not the control window")
    return wave


def static_figures(folder, figures):
    idle, up, dn = (sweep(folder / name) for name in ("cp_idle.txt", "cp_up.txt", "cp_dn.txt"))
    mismatches = []
    for index, vctrl in enumerate(WINDOW):
        source = up["i(vhold)"][index] - idle["i(vhold)"][index]
        sink = idle["i(vhold)"][index] - dn["i(vhold)"][index]
        mismatch = cp_measure.mismatch_pct(source, sink)
        mismatches.append(mismatch)
        figures[f"up_ua[{vctrl:.2f}]"] = source * 1e6
        figures[f"dn_ua[{vctrl:.2f}]"] = sink * 1e6
        figures[f"mismatch_pct[{vctrl:.2f}]"] = mismatch
    figures["mismatch_worst_pct"] = cp_measure.worst(mismatches)
    figures["idle_vctrl_current_na"] = cp_measure.worst(idle["i(vhold)"]) * 1e9
    figures["pump_supply_ua[0.60]"] = -idle["i(vpump)"][WINDOW.index(0.60)] * 1e6
    figures["pump_supply_max_ua"] = -np.min(idle["i(vpump)"]) * 1e6


def pulse_charges(wave):
    time, current = wave["time"], wave["i(vsense)"]
    charges = {}
    for label, start in (("up", PULSE_UP), ("dn", PULSE_DN), ("both", PULSE_BOTH)):
        charges[label] = cp_measure.charge(time, current, start - 1e-9, start + 12e-9,
                                           start - 1.5e-9, start - 0.2e-9)
    return charges


def held_figures(wave, vctrl, figures):
    charges = pulse_charges(wave)
    figures[f"up_charge_fc[{vctrl:.2f}]"] = charges["up"] * 1e15
    figures[f"dn_charge_fc[{vctrl:.2f}]"] = -charges["dn"] * 1e15
    figures[f"overlap_charge_fc[{vctrl:.2f}]"] = charges["both"] * 1e15


def preset_pulse_figures(wave, figures):
    """Charge that leaves the pump at vctrl and vmid while preset is high."""
    time = wave["time"]
    current = wave["i(vsense)"] + wave["i(vmidsense)"]
    for label, start in (("up", PULSE_UP), ("dn", PULSE_DN), ("overlap", PULSE_BOTH)):
        charge = cp_measure.charge(time, current, start - 1e-9, start + 12e-9, start - 1.5e-9, start - 0.2e-9)
        figures[f"preset_{label}_charge_fc"] = charge * 1e15


def release_figures(wave, figures):
    time, gate = wave["time"], wave["v(xcp.dn_gate)"]
    if np.interp(RELEASE - 1e-9, time, gate) > 0.05:
        raise MeasureError("the down mirror gate is not held low in preset")
    final = average(time, gate, RELEASE_STOP - 20e-9, RELEASE_STOP)
    figures["preset_release_settle_ns"] = cp_measure.settling_time(time, gate, RELEASE, final, RELEASE_BAND) * 1e9


def step_figures(wave, vctrl, figures):
    time, value = wave["time"], wave["v(vctrl)"]
    before = average(time, value, PULSE_UP - 1.5e-9, PULSE_UP - 0.2e-9)
    if abs(before - vctrl) > 2e-3:
        raise MeasureError(f"vctrl sits at {before:.4f} V before the overlap, not {vctrl} V")
    during = time[(time > PULSE_UP - EDGE) & (time < PULSE_UP + OVERLAP + EDGE)]
    if during.size < 10:
        raise MeasureError("too few samples during the overlap pulse")
    after = PULSE_UP + OVERLAP + EDGE + STEP_AFTER
    figures[f"overlap_step_mv[{vctrl:.2f}]"] = (np.interp(after, time, value) - before) * 1e3
    inside = (time > PULSE_UP - EDGE) & (time < after)
    figures[f"overlap_ripple_mv[{vctrl:.2f}]"] = cp_measure.worst(value[inside] - before) * 1e3


def preset_figures(wave, figures):
    time = wave["time"]
    target = average(time, wave["v(vmid)"], PRESET_STOP - 200e-9, PRESET_STOP)
    if wave["v(vctrl)"][0] > PRESET_FROM + 5e-3:
        raise MeasureError(f"vctrl starts at {wave['v(vctrl)'][0]:.3f} V, not {PRESET_FROM} V")
    figures["preset_vmid_v"] = target
    figures["preset_settle_10mv_us"] = cp_measure.settling_time(
        time, wave["v(vctrl)"], PRESET_START, target, PRESET_BAND) * 1e6
    figures["preset_final_error_mv"] = (wave["v(vctrl)"][-1] - target) * 1e3


def filter_figures(wave, figures):
    found = blocks.filter_values(wave, source="vfil")
    measured = (found["r_ohm"], found["c1_f"] * 1e12, found["c2_f"] * 1e12)
    for name, value in zip(FILTER, measured):
        figures[f"filter_{name}"] = value
        figures[f"filter_{name.split('_')[0]}_error_pct"] = (value / FILTER[name] - 1) * 100
    frequency = wave[next(iter(wave))]
    omega = 2 * np.pi * frequency
    pump = -(wave["real(i(vac))"] + 1j * wave["imag(i(vac))"])
    chosen = np.argmin(np.abs(frequency - 100e6))
    figures["pump_vctrl_cap_ff"] = pump.imag[chosen] / omega[chosen] * 1e15


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------


def arguments():
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    bench.crossing_arguments(parser)
    return parser.parse_args()


def main():
    options = arguments()
    crossing, label = bench.crossing_of(options)
    setup = Setup(ROOT / "build" / "cp" / label, options.corner, cells=["ricq_bias", "ricq_cp", "ricq_lf"], **crossing)
    figures = {"corner_vdd_v": setup.vdd}
    spent = 0.0

    _, cpu = setup.run(static_deck(setup), "cp_static")
    spent += cpu
    static_figures(setup.folder, figures)

    for vctrl in (0.30, 0.60, 0.90):
        name = f"cp_held_{vctrl:.2f}"
        _, cpu = setup.run(pulse_deck(setup, vctrl, True, name), name)
        spent += cpu
        held_figures(load_wrdata(setup.folder / f"{name}.txt"), vctrl, figures)
        name = f"cp_filter_{vctrl:.2f}"
        _, cpu = setup.run(pulse_deck(setup, vctrl, False, name), name)
        spent += cpu
        step_figures(load_wrdata(setup.folder / f"{name}.txt"), vctrl, figures)

    _, cpu = setup.run(preset_deck(setup), "cp_preset")
    spent += cpu
    preset_figures(load_wrdata(setup.folder / "cp_preset.txt"), figures)

    _, cpu = setup.run(pulse_deck(setup, 0.60, True, "cp_preset_pulses", f"{setup.vdd:g}"), "cp_preset_pulses")
    spent += cpu
    preset_pulse_figures(load_wrdata(setup.folder / "cp_preset_pulses.txt"), figures)

    _, cpu = setup.run(release_deck(setup), "cp_release")
    spent += cpu
    release_figures(load_wrdata(setup.folder / "cp_release.txt"), figures)

    _, cpu = setup.run(filter_deck(setup), "cp_filter")
    spent += cpu
    filter_figures(load_wrdata(setup.folder / "cp_filter.txt"), figures)

    figures["cpu_s"] = spent
    bench.print_figures(figures)


if __name__ == "__main__":
    bench.run(main, "cp_bench")
