#!/usr/bin/env python3
# ==============================================================================
# benches/power_bench.py    supply current of each top-level block
# ==============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ricq import bench, cp_measure, loop, measure, qvco       # noqa: E402
from ricq.spice import CIRCUITS, SimulationError, Setup       # noqa: E402

# Locked point of the loop bench at tt in the clean-clone CI run of e9dfb2a
LOCKED_BAND = 8
LOCKED_VCTRL = 0.6471

CASES = ("enabled", "disabled", "reference", "start", "stop")
TANKS = {"I": ("v(xtop.ip)", "v(xtop.in)"), "Q": ("v(xtop.qp)", "v(xtop.qn)")}
CORE_SUPPLY = "v(xtop.vqvco)"
CORE_PATH = ("xhead", "xenp")
ENABLE_AT = 2e-9
ENABLE_EDGE = 100e-12
DISABLE_AT = 10e-9

# Wake from en: bias nodes against the enabled operating point, and the divider
BIAS_NODES = {"vbn_cml": "v(xtop.vbn_cml)", "ibias_cp": "v(xtop.ibias_cp)", "vvar": "v(xtop.vvar)",
              "vmid": "v(xtop.vmid)"}
BIAS_TOLERANCE = 2e-3
BIAS_WINDOW = 1e-9
DIVISION = 32
DIVIDER_PERIODS = 4
SEQUENCER_WAIT = 1e-6

BLOCKS = {
    "xrefbuf": "reference buffer",
    "xpfd": "PFD",
    "xcp": "charge pump",
    "xbias": "bias",
    "xhead": "QVCO cores, via header",
    "xenp": "header driver",
    "xbufi": "I buffer",
    "xbufq": "Q buffer",
    "xdiv1": "divider, CML stage 1",
    "xdiv2": "divider, CML stage 2",
    "xdiv3": "divider, CML stage 3",
    "xconv": "divider, CML to CMOS",
    "xdiv4": "divider, TSPC stage 1",
    "xdiv5": "divider, TSPC stage 2",
    "xdummy": "dummy divider stage",
    "xiqdet": "I/Q detector",
    "xcomp": "comparator",
}


# ------------------------------------------------------------------------------
# Top level with one supply probe a block
# ------------------------------------------------------------------------------

def probed_top(source_text, name="ricq_top_probed"):
    """ricq_top with the vdd pin of every instance fed through its own 0 V probe."""
    lines = []
    for raw in source_text.splitlines():
        text = raw.rstrip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)

    body, header, probed = [], None, []
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if tokens[1] != "ricq_top":
                raise SimulationError(f"expected the subcircuit ricq_top, found {tokens[1]}")
            header = " ".join([".subckt", name] + tokens[2:])
        elif keyword == ".ends":
            break
        elif keyword.startswith("x") and header is not None:
            instance = tokens[0]
            if "vdd" in tokens[1:]:
                tokens = [instance] + [f"vdd_{instance}" if token == "vdd" else token for token in tokens[1:]]
                body.append(f"vp_{instance} vdd vdd_{instance} 0")
                probed.append(instance)
            body.append(" ".join(tokens))
    if header is None:
        raise SimulationError("no ricq_top subcircuit in the top-level netlist")
    unknown = sorted(set(probed) - set(BLOCKS))
    missing = sorted(set(BLOCKS) - set(probed))
    if unknown or missing:
        raise SimulationError(f"top-level supplies changed: new {unknown}, gone {missing}")
    return "\n".join([header] + body + [f".ends {name}"]) + "\n", probed


def probe_vector(instance):
    return f"v.xtop.vp_{instance}#branch"


def deck(setup, top_file, probed, case, band, vctrl, stop, name):
    """Top level for one case.

    enabled: transient from the tank kick, vctrl held and the reference running.
    disabled: operating point with en low, vctrl left on the filter, as the
    power_down row's deck has it.
    reference: transient from the disabled operating point with en low and
    the reference running.
    start: transient from the disabled operating point, with no kick, en
    rising at ENABLE_AT, vctrl held and the reference low.
    stop: transient from the tank kick with en high, vctrl held and the
    reference low, en falling at DISABLE_AT.
    """
    if case not in CASES:
        raise SimulationError(f"unknown case {case!r}")
    vdd = setup.vdd
    tanks = [node for pair in TANKS.values() for node in pair]
    vectors = " ".join(tanks + [CORE_SUPPLY] + [probe_vector(instance) for instance in probed])
    analysis = f""".options method=trap
.tran {loop.STEP:.4g} {stop:.6e} 0 {loop.STEP:.4g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(en) v(fb) {vectors}
.endc"""
    period = 1.0 / loop.REFERENCE_HZ
    reference = "vref refsrc 0 0"
    force = f"vforce vctrl 0 {vctrl:.6f}"
    initial = f".ic {loop.KICK}"
    enable = f"ven en 0 {vdd}"
    if case == "enabled":
        reference = f"vref refsrc 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})"
    elif case == "disabled":
        force = ""
        initial = ""
        enable = "ven en 0 0"
        analysis = ".control\nop\n" + "".join(f"print {probe_vector(instance)}\n" for instance in probed) + ".endc"
    elif case == "reference":
        force = ""
        initial = ""
        enable = "ven en 0 0"
        reference = f"vref refsrc 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})"
    elif case == "start":
        initial = ""
        enable = f"ven en 0 pwl(0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + ENABLE_EDGE:.6e} {vdd})"
        analysis = analysis.replace(f"wrdata {name}.txt v(en) v(fb) ",
                                    f"wrdata {name}.txt v(en) v(fb) {' '.join(BIAS_NODES.values())} ")
    else:
        enable = f"ven en 0 pwl(0 {vdd} {DISABLE_AT:.6e} {vdd} {DISABLE_AT + ENABLE_EDGE:.6e} 0)"
    titles = {"enabled": "enabled with vctrl held", "disabled": "en low", "reference": "en low, reference running",
              "start": "start at en",
              "stop": "stop at en"}
    return f"""* supply current a block, {titles[case]}
{setup.includes()}.include {top_file}
{loop.top_instance(vdd, enable, band, loop.MID_TRIM, reference, "ricq_top_probed")}
{force}
{initial}
{analysis}
.end
"""


def enabled_point_deck(setup, top_file, band, vctrl, name):
    """Operating point with en high, vctrl held and the reference low: the bias that a wake must reach."""
    vdd = setup.vdd
    return f"""* enabled operating point of the bias
{setup.includes()}.include {top_file}
{loop.top_instance(vdd, f"ven en 0 {vdd}", band, loop.MID_TRIM, "vref refsrc 0 0", "ricq_top_probed")}
vforce vctrl 0 {vctrl:.6f}
.control
op
print {' '.join(BIAS_NODES.values())}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

def averaged_currents(wave, probed, start, stop):
    time = wave["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"transient ended at {time[-1]:g} s, before {stop:g} s")
    missing = [instance for instance in probed if probe_vector(instance) not in wave]
    if missing:
        raise measure.MeasureError(f"no current written for {missing}")
    return {instance: measure.average(time, wave[probe_vector(instance)], start, stop) for instance in probed}


def operating_currents(log, probed):
    """Supply current of each block from the printed operating point."""
    values = cp_measure.printed(log, [probe_vector(instance) for instance in probed])
    return {instance: values[probe_vector(instance)] for instance in probed}


def report(title, currents, vdd, unit="mA"):
    scale, power_unit = {"mA": (1e3, "mW"), "uA": (1e6, "uW")}[unit]
    print(f"{title}")
    print(f"{'block':<24} {'instance':<8} {f'current ({unit})':>13} {f'power ({power_unit})':>11}")
    for instance, current in currents.items():
        print(f"{BLOCKS[instance]:<24} {instance:<8} {current * scale:13.4f} {current * vdd * scale:11.4f}")
    total = sum(currents.values())
    print(f"{'total':<24} {'':<8} {total * scale:13.4f} {total * vdd * scale:11.4f}")
    return total


def tank_swing(wave, start, stop, tank="I"):
    """Peak to peak of one tank's differential voltage over the window."""
    time = wave["time"]
    chosen = (time >= start) & (time <= stop)
    plus, minus = TANKS[tank]
    return float(np.ptp(wave[plus][chosen] - wave[minus][chosen]))


def supply_drop(wave, vdd, start, stop):
    """Mean drop across the header and the peak to peak of the core supply."""
    time = wave["time"]
    core = wave[CORE_SUPPLY]
    chosen = (time >= start) & (time <= stop)
    return vdd - measure.average(time, core, start, stop), float(np.ptp(core[chosen]))


# ------------------------------------------------------------------------------
# Start at enable
# ------------------------------------------------------------------------------

def start_times(wave, vdd, settled_from, share=0.9, least=0.1):
    """Time from the rising en edge until each tank's envelope stays at or
    above share of its settled amplitude, with that amplitude.

    The settled amplitude is the mean envelope from settled_from on. A tank
    under least volts there, or whose envelope still moves, has not started.
    """
    time = wave["time"]
    edges = measure.crossings(time, wave["v(en)"], vdd / 2, "rise")
    if len(edges) == 0:
        raise measure.MeasureError("en never rises")
    enabled_at = float(edges[0])
    if not enabled_at < settled_from < time[-1]:
        raise measure.MeasureError(f"en at {enabled_at:g} s and settling from {settled_from:g} s "
                                   f"do not fit a run of {time[-1]:g} s")
    after = time >= enabled_at
    starts, amplitudes = {}, {}
    for tank, (plus, minus) in TANKS.items():
        if plus not in wave or minus not in wave:
            raise measure.MeasureError(f"no waveform for the {tank} tank")
        times, peaks = qvco.measure_envelope(time[after], wave[plus][after] - wave[minus][after])
        late = peaks[times >= settled_from]
        if len(late) < 8:
            raise measure.MeasureError(f"{tank} tank: {len(late)} envelope peaks after {settled_from:g} s, no start")
        settled = float(np.mean(late))
        if settled < least:
            raise measure.MeasureError(f"{tank} tank: amplitude {settled:.3g} V, no start")
        half = len(late) // 2
        if abs(np.mean(late[half:]) - np.mean(late[:half])) > 0.02 * settled:
            raise measure.MeasureError(f"{tank} tank: the envelope is still moving in the settled window")
        below = np.nonzero(peaks < share * settled)[0]
        reached = 0 if len(below) == 0 else below[-1] + 1
        starts[tank] = float(times[reached]) - enabled_at
        amplitudes[tank] = settled
    return starts, amplitudes


def stop_times(wave, vdd, running_from, share=0.1, least=0.1, quiet=1e-9):
    """Time from the falling en edge until each tank's differential voltage
    stays under share of its running amplitude, with that amplitude.

    The running amplitude is the mean envelope from running_from to the edge.
    A tank must then stay under share for at least quiet before the end.
    """
    time = wave["time"]
    edges = measure.crossings(time, wave["v(en)"], vdd / 2, "fall")
    if len(edges) == 0:
        raise measure.MeasureError("en never falls")
    disabled_at = float(edges[0])
    if not time[0] <= running_from < disabled_at:
        raise measure.MeasureError(f"running from {running_from:g} s does not come before en falls at "
                                   f"{disabled_at:g} s")
    stops, amplitudes = {}, {}
    for tank, (plus, minus) in TANKS.items():
        if plus not in wave or minus not in wave:
            raise measure.MeasureError(f"no waveform for the {tank} tank")
        value = wave[plus] - wave[minus]
        running = (time >= running_from) & (time <= disabled_at)
        times, peaks = qvco.measure_envelope(time[running], value[running])
        if len(peaks) < 8:
            raise measure.MeasureError(f"{tank} tank: {len(peaks)} envelope peaks before en falls")
        amplitude = float(np.mean(peaks))
        if amplitude < least:
            raise measure.MeasureError(f"{tank} tank: amplitude {amplitude:.3g} V before en falls, not running")
        above = np.nonzero((time >= disabled_at) & (np.abs(value) >= share * amplitude))[0]
        last = above[-1] + 1 if len(above) else np.searchsorted(time, disabled_at)
        if last >= len(time) or time[-1] - time[last] < quiet:
            raise measure.MeasureError(f"{tank} tank: still above {share:g} of its amplitude within "
                                       f"{quiet:g} s of the end")
        stops[tank] = float(time[last]) - disabled_at
        amplitudes[tank] = amplitude
    return stops, amplitudes


# ------------------------------------------------------------------------------
# Wake at enable
# ------------------------------------------------------------------------------

def rising_en(wave, vdd):
    edges = measure.crossings(wave["time"], wave["v(en)"], vdd / 2, "rise")
    if len(edges) == 0:
        raise measure.MeasureError("en never rises")
    return float(edges[0])


def bias_back_times(wave, vdd, enabled, tolerance=BIAS_TOLERANCE, width=BIAS_WINDOW):
    """Time from the rising en edge after which each bias node's mean over every
    window of width stays within tolerance of its enabled operating point, with
    the node's mean over the last window.

    A node whose last window is still outside the tolerance is never back.
    """
    time = wave["time"]
    enabled_at = rising_en(wave, vdd)
    edges = enabled_at + width * np.arange(int((time[-1] - enabled_at) / width) + 1)
    if len(edges) < 3:
        raise measure.MeasureError(f"the run ends {time[-1] - enabled_at:g} s after en rises, under three windows")
    backs, lasts = {}, {}
    for name, target in enabled.items():
        vector = BIAS_NODES[name]
        if vector not in wave:
            raise measure.MeasureError(f"no waveform for {name}")
        means = np.array([measure.average(time, wave[vector], first, second)
                          for first, second in zip(edges[:-1], edges[1:])])
        outside = np.nonzero(np.abs(means - target) > tolerance)[0]
        if len(outside) and outside[-1] == len(means) - 1:
            raise measure.MeasureError(f"{name} is never back: {means[-1]:.4f} V at the end against "
                                       f"{target:.4f} V enabled")
        backs[name] = float(edges[outside[-1] + 1] - enabled_at) if len(outside) else 0.0
        lasts[name] = float(means[-1])
    return backs, lasts


def divider_back_time(wave, vdd, division=DIVISION, least=DIVIDER_PERIODS):
    """Time from the rising en edge to the fb rising edge from which every fb
    period holds exactly division cycles of the I tank, at least least periods
    of them to the end of the run, with the number of such periods.
    """
    time = wave["time"]
    enabled_at = rising_en(wave, vdd)
    plus, minus = TANKS["I"]
    if plus not in wave or minus not in wave or "v(fb)" not in wave:
        raise measure.MeasureError("no waveform for fb or the I tank")
    feedback = measure.window(measure.crossings(time, wave["v(fb)"], vdd / 2, "rise"), enabled_at, time[-1])
    cycles = measure.crossings(time, wave[plus] - wave[minus], 0.0, "rise")
    counts = np.array([np.count_nonzero((cycles > first) & (cycles <= second))
                       for first, second in zip(feedback[:-1], feedback[1:])], dtype=int)
    wrong = np.nonzero(counts != division)[0]
    first = wrong[-1] + 1 if len(wrong) else 0
    if len(counts) - first < least:
        raise measure.MeasureError(f"the divider is never back: the last {len(counts) - first} of {len(counts)} fb "
                                   f"periods count {division} tank cycles, {least} are needed")
    return float(feedback[first] - enabled_at), len(counts) - first


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Supply current of each block, enabled and with en low, "
                                                 "and the wake of the bias, cores and divider at en")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="crossing: temperature in C")
    parser.add_argument("--vdd", type=float, help="crossing: supply in V")
    parser.add_argument("--cases", default=",".join(CASES), help="comma-separated subset of " + ", ".join(CASES))
    parser.add_argument("--band", type=int, default=LOCKED_BAND)
    parser.add_argument("--vctrl", type=float, default=LOCKED_VCTRL)
    parser.add_argument("--stop", type=float, default=20e-9, help="transient length in s")
    parser.add_argument("--window", type=float, default=10e-9, help="averaging window before the end, in s")
    parser.add_argument("--start-stop", type=float, default=500e-9, help="length of the start case in s")
    parser.add_argument("--start-window", type=float, default=5e-9,
                        help="settled window before the end of the start case, in s")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    cases = [case for case in arguments.cases.split(",") if case]
    unknown = sorted(set(cases) - set(CASES))
    if unknown or not cases:
        parser.error(f"cases are among {', '.join(CASES)}, not {unknown or 'none'}")

    folder = pathlib.Path(arguments.folder or ROOT / "build" / "power" / arguments.corner)
    setup = Setup(folder, arguments.corner, temp=arguments.temp, vdd=arguments.vdd)
    top_text, probed = probed_top((CIRCUITS / "ricq_top.sp").read_text())
    top_file = setup.folder / "ricq_top_probed.sp"
    top_file.write_text(top_text)
    core = os.environ.get("RICQ_CORE_NETLIST") or "schematic"
    crossing = "" if arguments.temp is None and arguments.vdd is None else f", crossing {arguments.temp} C"
    print(f"corner {setup.corner}{crossing}, vdd {setup.vdd} V, core {core}")
    start = arguments.stop - arguments.window
    figures = {}

    if "enabled" in cases:
        _, cpu = setup.run(deck(setup, top_file, probed, "enabled", arguments.band, arguments.vctrl, arguments.stop,
                                "enabled"), "enabled")
        wave = measure.load_wrdata(setup.folder / "enabled.txt")
        currents = averaged_currents(wave, probed, start, arguments.stop)
        edges = measure.window(measure.crossings(wave["time"], wave["v(fb)"], setup.vdd / 2), start, arguments.stop)
        if len(edges) < 2:
            raise measure.MeasureError("fewer than two feedback edges in the window, so the loop is not running")
        drop, ripple = supply_drop(wave, setup.vdd, start, arguments.stop)
        print()
        total = report(f"Enabled: band {arguments.band}, vctrl held at {arguments.vctrl:.4f} V, trim {loop.MID_TRIM}, "
                       f"200 MHz reference, 100 mV tank kick, mean from {start * 1e9:.1f} to "
                       f"{arguments.stop * 1e9:.1f} ns", currents, setup.vdd)
        figures["enabled_ma"] = total * 1e3
        figures["enabled_mw"] = total * setup.vdd * 1e3
        figures["enabled_tank_swing_v"] = tank_swing(wave, start, arguments.stop, "I")
        figures["enabled_q_tank_swing_v"] = tank_swing(wave, start, arguments.stop, "Q")
        figures["enabled_header_drop_mv"] = drop * 1e3
        figures["enabled_core_supply_ripple_mv"] = ripple * 1e3
        figures["enabled_feedback_edges"] = len(edges)
        figures["cpu_enabled_s"] = cpu

    if "disabled" in cases:
        log, cpu = setup.run(deck(setup, top_file, probed, "disabled", arguments.band, arguments.vctrl,
                                  arguments.stop, "disabled"), "disabled")
        currents = operating_currents(log, probed)
        print()
        total = report(f"Disabled: operating point with en low, preset and the logic inputs low, band "
                       f"{arguments.band}, trim {loop.MID_TRIM}, reference held low through 50 Ohm",
                       currents, setup.vdd, unit="uA")
        figures["disabled_ua"] = total * 1e6
        figures["disabled_uw"] = total * setup.vdd * 1e6
        figures["disabled_core_path_ua"] = sum(currents[instance] for instance in CORE_PATH) * 1e6
        figures["cpu_disabled_s"] = cpu

    if "reference" in cases:
        _, cpu = setup.run(deck(setup, top_file, probed, "reference", arguments.band, arguments.vctrl,
                                arguments.stop, "reference"), "reference")
        wave = measure.load_wrdata(setup.folder / "reference.txt")
        currents = averaged_currents(wave, probed, start, arguments.stop)
        print()
        total = report(f"Reference running with en low: transient from the disabled operating point, "
                       f"200 MHz reference through 50 Ohm, mean from {start * 1e9:.1f} to "
                       f"{arguments.stop * 1e9:.1f} ns", currents, setup.vdd, unit="uA")
        figures["reference_ua"] = total * 1e6
        figures["reference_refbuf_ua"] = currents["xrefbuf"] * 1e6
        figures["reference_pfd_ua"] = currents["xpfd"] * 1e6
        figures["cpu_reference_s"] = cpu

    if "start" in cases:
        stop = arguments.start_stop
        settled_from = stop - arguments.start_window
        log, cpu_point = setup.run(enabled_point_deck(setup, top_file, arguments.band, arguments.vctrl, "enabled_point"),
                                   "enabled_point")
        values = cp_measure.printed(log, list(BIAS_NODES.values()))
        enabled_point = {name: values[vector] for name, vector in BIAS_NODES.items()}
        _, cpu = setup.run(deck(setup, top_file, probed, "start", arguments.band, arguments.vctrl, stop, "start"),
                           "start")
        wave = measure.load_wrdata(setup.folder / "start.txt")
        if wave["time"][-1] < stop * (1 - 1e-6):
            raise measure.MeasureError(f"transient ended at {wave['time'][-1]:g} s, before {stop:g} s")
        starts, amplitudes = start_times(wave, setup.vdd, settled_from)
        biases, lasts = bias_back_times(wave, setup.vdd, enabled_point)
        divider, periods = divider_back_time(wave, setup.vdd)
        drop, _ = supply_drop(wave, setup.vdd, settled_from, stop)
        off = averaged_currents(wave, probed, ENABLE_AT / 4, ENABLE_AT * 3 / 4)
        print()
        print(f"Start: en rising at {ENABLE_AT * 1e9:g} ns in {ENABLE_EDGE * 1e12:g} ps from the disabled operating "
              f"point, no kick, vctrl held at {arguments.vctrl:.4f} V, reference held low, run to "
              f"{stop * 1e9:g} ns, currents with en low averaged from {ENABLE_AT / 4 * 1e9:g} to "
              f"{ENABLE_AT * 3 / 4 * 1e9:g} ns")
        print(f"Back: a bias node once every {BIAS_WINDOW * 1e9:g} ns mean stays within {BIAS_TOLERANCE * 1e3:g} mV "
              f"of the operating point with en high, a tank at 90 % of its amplitude settled from "
              f"{settled_from * 1e9:.1f} ns, the divider from the fb edge after which every period holds "
              f"{DIVISION} tank cycles")
        print(f"{'block':<10} {'back (ns)':>10} {'enabled':>10} {'at the end':>11}")
        for name in BIAS_NODES:
            print(f"{name:<10} {biases[name] * 1e9:10.3f} {enabled_point[name]:9.4f}V {lasts[name]:10.4f}V")
        for tank in TANKS:
            print(f"{tank + ' tank':<10} {starts[tank] * 1e9:10.3f} {'':>10} {amplitudes[tank]:10.4f}V")
        print(f"{'divider':<10} {divider * 1e9:10.3f} {'':>10} {periods:>7} periods")
        wake = max([*biases.values(), *starts.values(), divider])
        if wake > SEQUENCER_WAIT:
            raise measure.MeasureError(f"the top level is back {wake * 1e9:.1f} ns after en, beyond the "
                                       f"{SEQUENCER_WAIT * 1e9:g} ns that the sequencer waits")
        figures["start_ns"] = max(starts.values()) * 1e9
        for tank in TANKS:
            figures[f"start_{tank.lower()}_ns"] = starts[tank] * 1e9
            figures[f"start_{tank.lower()}_amplitude_v"] = amplitudes[tank]
        for name in BIAS_NODES:
            figures[f"wake_{name}_ns"] = biases[name] * 1e9
            figures[f"enabled_{name}_v"] = enabled_point[name]
        figures["wake_divider_ns"] = divider * 1e9
        figures["wake_divider_periods"] = periods
        figures["wake_ns"] = wake * 1e9
        figures["start_header_drop_mv"] = drop * 1e3
        figures["start_off_ua"] = sum(off.values()) * 1e6
        figures["start_off_core_path_ua"] = sum(off[instance] for instance in CORE_PATH) * 1e6
        figures["start_off_core_supply_v"] = setup.vdd - supply_drop(wave, setup.vdd, ENABLE_AT / 4,
                                                                     ENABLE_AT * 3 / 4)[0]
        figures["cpu_start_s"] = cpu + cpu_point

    if "stop" in cases:
        stop = arguments.stop
        running_from = DISABLE_AT - arguments.start_window / 2
        _, cpu = setup.run(deck(setup, top_file, probed, "stop", arguments.band, arguments.vctrl, stop, "stop"),
                           "stop")
        wave = measure.load_wrdata(setup.folder / "stop.txt")
        if wave["time"][-1] < stop * (1 - 1e-6):
            raise measure.MeasureError(f"transient ended at {wave['time'][-1]:g} s, before {stop:g} s")
        stops, amplitudes = stop_times(wave, setup.vdd, running_from)
        print()
        print(f"Stop: from the 100 mV tank kick with en high, en falling at {DISABLE_AT * 1e9:g} ns in "
              f"{ENABLE_EDGE * 1e12:g} ps, vctrl held at {arguments.vctrl:.4f} V, reference held low, running "
              f"amplitude from {running_from * 1e9:.1f} ns, stopped under 10 % of it")
        print(f"{'tank':<6} {'stop (ns)':>10} {'amplitude (V)':>14}")
        for tank in TANKS:
            print(f"{tank:<6} {stops[tank] * 1e9:10.3f} {amplitudes[tank]:14.4f}")
        figures["stop_ns"] = max(stops.values()) * 1e9
        for tank in TANKS:
            figures[f"stop_{tank.lower()}_ns"] = stops[tank] * 1e9
        figures["stop_end_tank_swing_v"] = tank_swing(wave, stop - 1e-9, stop, "I")
        figures["cpu_stop_s"] = cpu

    print()
    bench.print_figures(figures)


if __name__ == "__main__":
    bench.run(main, "power bench")
