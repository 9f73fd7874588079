#!/usr/bin/env python3
# ==============================================================================
# benches/loop_bench.py    ricq loop: settling run, transistor run, model
# ==============================================================================

import argparse
import concurrent.futures
import math
import os
import pathlib
import sys
import time as clock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ricq import divider_measure, loop, measure  # noqa: E402
from ricq.model import timedomain  # noqa: E402
from ricq.model.parameters import LoopParameters  # noqa: E402
from ricq.spice import BEHAVIOURAL, LEAVES, ROOT, Setup, SimulationError  # noqa: E402

TARGET_HZ = loop.REFERENCE_HZ * loop.DIVISION
PERIOD = 1.0 / loop.REFERENCE_HZ

# A held oscillator still drifts by a few MHz with a time constant of about
# 28 ns at tt after it starts, so counts and steps share one window.
HELD_SETTLE = 4e-9
HELD_STOP = 57.5e-9
SECANT_STOP = 17.5e-9
SECANT_PERIODS = 2
SECANT_V = 0.03
RESIDUAL_V = 2e-3
TRIES = 3

STEP_ERROR = 30e-12
STEP_CYCLES = 10
SETTLING_ERROR = 250e-12
SETTLING_STOP = 3.5e-6
SETTLING_MARK = 1.0e-6
SETTLING_TAIL = 1e-12
SETTLING_MAX_STEP = 10e-12

STEP_SAVED = ("v(xtop.ref)", "v(fb)", "v(vctrl)", "i(vsup)", "v(clk_ip)", "v(clk_in)", "v(clk_qp)", "v(clk_qn)")
SETTLING_SAVED = ("v(xtop.ref)", "v(fb)", "v(vctrl)", "v(xtop.up)", "v(xtop.dn)", "v(xtop.xvco.excess)")
SETTLING_PARENTS = (BEHAVIOURAL / "loop_vco.sp", BEHAVIOURAL / "loop_settling_top.sp")


def arguments():
    parser = argparse.ArgumentParser(description="ricq loop bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR or build/loop/CORNER)")
    parser.add_argument("--runs", default="both", choices=("both", "settling", "transistor", "full"),
                        help="settling and transistor runs, one of them, or the full transistor lock")
    parser.add_argument("--behavioural", default="",
                        help="full run only: comma-separated leaves taken from benches/behavioural, or 'all'")
    parser.add_argument("--step-ps", type=float, default=STEP_ERROR * 1e12,
                        help="transistor run step; 0 runs once from the static offset, with no step")
    parser.add_argument("--stop", type=float, default=1.0e-6, help="length of the full lock run in s")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOOP_BENCH_JOBS", "2")), choices=(1, 2),
                        help="ngspice runs at once (default: $LOOP_BENCH_JOBS or 2)")
    parser.add_argument("--plot", help="PNG of both runs against the model (default: lock.png in the run folder)")
    return parser.parse_args()


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Runner:
    def __init__(self, setup, jobs):
        self.setup = setup
        self.jobs = jobs
        self.cpu = {}

    def __call__(self, label, decks):
        """Run (deck, name) pairs, jobs at a time; CPU seconds are booked under label."""
        before = os.times()
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            logs = list(pool.map(lambda item: self.setup.run(item[0], item[1])[0], decks))
        after = os.times()
        spent = (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.cpu[label] = self.cpu.get(label, 0.0) + spent
        return logs

    def wave(self, name):
        return measure.load_wrdata(self.setup.folder / f"{name}.txt")


def vco_parameters(local, feed, delay, rise):
    """Deck parameters of the behavioural oscillator."""
    sharp = 2 * math.atanh(0.8) / (2 * math.pi * TARGET_HZ / 16 * rise)
    values = {
        "vco_vlock": local["vctrl"], "vco_gain": local["gain"],
        "vco_feed_r": feed[0], "vco_feed_c": feed[1], "vco_nominal": TARGET_HZ,
        "vco_delay": delay, "vco_sharp": sharp,
    }
    return "\n".join(f".param {name} = {value:.9g}" for name, value in values.items())


def lock_point(run, setup, start, log):
    """Held vctrl corrected by counting cycles until the residual is under RESIDUAL_V.

    Two held runs a little apart give the gain and the first correction.
    The corrections count the ten reference cycles that the step runs will
    use, so the oscillator's own slow drift after start-up is counted alike.
    """
    band = start["band"]
    low, high = 0.30, setup.vdd - 0.30

    def count(label, voltages, stop):
        names = [f"held_{label}{index}" for index in range(len(voltages))]
        run("lock point", [(loop.held_deck(setup, band, vctrl, held_stop, name), name)
                           for vctrl, name, held_stop in zip(voltages, names, stop)])
        return [run.wave(name) for name in names]

    # The gain comes from the first SECANT_PERIODS of both points, where the
    # drift is common, and the correction from the whole window of the first.
    first = start["vctrl"]
    second = first + SECANT_V if first + SECANT_V <= high else first - SECANT_V
    waves = count("secant", (first, second), (HELD_STOP, SECANT_STOP))
    short = [loop.counted_frequency(wave, setup.vdd, HELD_SETTLE, SECANT_PERIODS) for wave in waves]
    whole = loop.counted_frequency(waves[0], setup.vdd, HELD_SETTLE, STEP_CYCLES)
    gain = (short[1] - short[0]) / (second - first)
    log(f"band {band} held at {first:.4f} and {second:.4f} V: {short[0] / 1e9:.6f} and {short[1] / 1e9:.6f} GHz "
        f"over {SECANT_PERIODS} cycles, {whole / 1e9:.6f} GHz over {STEP_CYCLES} at the first")
    if not gain > 0:
        raise SimulationError(f"band {band} does not tune upwards near {first:.3f} V ({gain:g} Hz/V)")
    vctrl = first + (TARGET_HZ - whole) / gain
    if not low <= vctrl <= high:
        raise SimulationError(f"band {band} needs vctrl {vctrl:.3f} V, outside the control window")
    for attempt in range(TRIES):
        wave = count(f"lock{attempt}_", (vctrl,), (HELD_STOP,))[0]
        held = loop.held_figures(wave, setup.vdd, HELD_SETTLE, periods=STEP_CYCLES)
        residual = (TARGET_HZ - held["frequency"]) / gain
        log(f"band {band} held at {vctrl:.4f} V: {held['frequency'] / 1e9:.6f} GHz, residual {residual * 1e3:+.2f} mV")
        if abs(residual) < RESIDUAL_V:
            return {"band": band, "vctrl": vctrl, "gain": gain, "held": held, "residual": residual}
        vctrl += residual
    raise SimulationError(f"vctrl residual {residual * 1e3:.2f} mV after {TRIES} corrections")


# ------------------------------------------------------------------------------
# Model of the loop at this corner
# ------------------------------------------------------------------------------

def model_blocks(run, setup, band, vctrl, gain, rise):
    """Control node, pump and detector decks at vctrl, and the model's parameters from them."""
    name = "control"
    run("blocks", [(loop.control_deck(setup, band, vctrl, name), name)])
    node = loop.control_node(run.wave(name))
    name = "pump"
    log = run("blocks", [(loop.pump_deck(setup, vctrl, name), name)])[0]
    icp_up, icp_dn = loop.pump_currents(log)
    name = "offset"
    deck, _ = loop.offset_deck(setup, vctrl, rise, name)
    run("blocks", [(deck, name)])
    wave = run.wave(name)
    offset, charge_slope = loop.static_offset(wave, setup.vdd)
    reset = loop.overlap_width(wave["time"], wave["v(up)"], wave["v(dn)"], setup.vdd / 2, len(loop.OFFSET_PLAN))
    parameters = LoopParameters(reference_hz=loop.REFERENCE_HZ, division=loop.DIVISION, icp_up_a=icp_up,
                                icp_dn_a=icp_dn, r_ohm=node["r_ohm"], c1_f=node["c1_f"], c2_f=node["c2_f"],
                                kvco_hz_per_v=gain, vctrl_lock_v=vctrl, reset_delay_s=reset,
                                pfd_gain=charge_slope / ((icp_up + icp_dn) / 2))
    parameters.lock_offset_s = offset - timedomain.current_offset(parameters)
    return {"node": node, "feed": (node["feed_ohm"], node["feed_f"]), "icp_up": icp_up, "icp_dn": icp_dn,
            "offset": offset, "charge_slope": charge_slope, "reset": reset, "parameters": parameters}


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def settling_run(run, setup, band, extra):
    """Behavioural QVCO and prescaler from the model's lock point with a 250 ps error."""
    vctrl = float(extra["vctrl"])
    deck_extra = extra["deck"]
    common = {"top": "loop_settling_top", "parents": SETTLING_PARENTS, "extra": deck_extra}
    settle, stop = 3e-9, 15e-9
    deck = loop.held_deck(setup, band, vctrl, stop, "settling_held", **common)
    run("settling", [(deck, "settling_held")])
    held = loop.held_figures(run.wave("settling_held"), setup.vdd, settle, counted=False)
    cycles = int(round((SETTLING_STOP - held["first_edge"]) / PERIOD))
    marked = int(round((SETTLING_MARK - held["first_edge"]) / PERIOD))
    deck = loop.step_deck(setup, band, vctrl, held, SETTLING_ERROR, cycles, "settling", SETTLING_SAVED,
                          max_step=SETTLING_MAX_STEP, **common)
    run("settling", [(deck, "settling")])
    wave = run.wave("settling")
    edges, offsets = loop.edge_trajectory(wave, setup.vdd, held["first_edge"])
    mean, spread, _ = measure.phase_error(wave["time"], wave["v(xtop.ref)"], wave["v(fb)"], setup.vdd / 2,
                                          loop.WINDOW_CYCLES)
    return {"wave": wave, "edges": edges, "offsets": offsets, "mean": mean, "spread": spread, "marked": marked}


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def transistor_run(run, setup, point, step, offset):
    """Steps of +step and -step about the static offset, or none."""
    held = point["held"]
    errors = (offset + step, offset - step) if step > 0 else (offset,)
    decks = []
    for error in errors:
        name = f"step_{'plus' if error > offset else 'minus' if error < offset else 'none'}"
        decks.append((loop.step_deck(setup, point["band"], point["vctrl"], held, error, STEP_CYCLES, name,
                                     STEP_SAVED), name))
    run("transistor", decks)
    results = []
    for _, name in decks:
        wave = run.wave(name)
        edges, offsets = loop.edge_trajectory(wave, setup.vdd, held["first_edge"])
        time = wave["time"]
        clock_i = wave["v(clk_ip)"] - wave["v(clk_in)"]
        clock_q = wave["v(clk_qp)"] - wave["v(clk_qn)"]
        start, stop = edges[0] - PERIOD / 2, time[-1]
        counts = divider_measure.cycle_counts(time, clock_i, wave["v(fb)"], start, stop, 0.0, setup.vdd / 2)
        results.append({
            "name": name, "edges": edges, "offsets": offsets, "counts": counts,
            "iq": measure.delay_degrees(time, clock_i, clock_q, 0.0, stop - 2 * PERIOD, stop),
            "power": -measure.average(time, wave["i(vsup)"], edges[0], stop) * setup.vdd,
        })
    return results


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(path, corner, view, settling, settling_model, step, step_model):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    if settling is not None:
        time = (settling["edges"] - settling["edges"][0]) * 1e6
        top.plot(time, settling["offsets"] * 1e12, ".", markersize=3, label=f"settling run ({view} core)")
        model_time = np.arange(len(settling_model)) * PERIOD * 1e6
        top.plot(model_time, settling_model * 1e12, "-", linewidth=0.8, label="model")
        top.set_xlabel("time from the first edge (us)")
        top.set_ylabel("feedback - reference (ps)")
        top.set_title(f"ricq loop at {corner}: 250 ps start, behavioural QVCO and prescaler", fontsize=9)
        top.axhline(0.0, color="grey", linewidth=0.5)
        top.axvline((SETTLING_MARK - settling["edges"][0]) * 1e6, color="grey", linewidth=0.5, linestyle=":")
        top.legend(fontsize=8)
    if step is not None:
        cycles = np.arange(len(step))
        bottom.plot(cycles, step * 1e12, "o", markersize=4, label="transistor run, half difference")
        bottom.plot(np.arange(len(step_model)), step_model * 1e12, "-", linewidth=0.8, label="model")
        bottom.set_xlabel("reference cycle")
        bottom.set_ylabel("step response (ps)")
        bottom.set_title(f"every block on transistors ({view} core): +-{STEP_ERROR * 1e12:.0f} ps steps from lock",
                         fontsize=9)
        bottom.axhline(0.0, color="grey", linewidth=0.5)
        bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_full(path, corner, view, times, offsets, model):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    time = (times - times[0]) * 1e6
    axes.plot(time, offsets * 1e12, ".", markersize=2, label=f"every block on transistors ({view} core)")
    axes.plot(time[:len(model)], model[:len(time)] * 1e12, "-", linewidth=0.8, label="model")
    axes.set_xlabel("time from the first edge (us)")
    axes.set_ylabel("feedback - reference (ps)")
    axes.set_title(f"ricq full lock at {corner} from a 250 ps error (make loop-corners)", fontsize=9)
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def full_lock(setup, options, behavioural):
    """The whole loop on transistors from a settled start and a 250 ps error (loop-corners), against the model.

    The bias is settled as the sequencer leaves it: the tanks are kicked about
    their running common mode, vvar must move less than SETTLED_VVAR_V over
    the last SETTLED_SPAN of a held run, and vctrl is corrected by the count
    at its end.
    """
    start = loop.find_start(setup, TARGET_HZ)
    band, gain = start["band"], start["gain_hz_per_v"]
    print(f"full_start_band = {band}")
    print(f"full_table_vctrl_v = {start['vctrl']:.4f}")
    if behavioural:
        # Behavioural leaves have no tank to settle
        kick, vctrl = loop.KICK, start["vctrl"]
        held = loop.held_run(setup, band, vctrl)
        cpu_settle = held["cpu"]
    else:
        common_i, common_q, cpu_common = loop.running_common_mode(setup, band, start["vctrl"])
        kick = loop.settled_kick((common_i, common_q))
        settled = loop.settled_start(setup, band, start["vctrl"], (common_i, common_q))
        cpu_settle = cpu_common + settled["cpu"]
        print(f"full_common_i_v = {common_i:.4f}")
        print(f"full_common_q_v = {common_q:.4f}")
        print(f"full_kick_mv = {loop.KICK_V * 1e3:.0f}")
        print(f"full_hold_ns = {loop.SETTLED_HOLD * 1e9:.0f}")
        print(f"full_settled_vvar_v = {settled['vvar_v']:.5f}")
        print(f"full_settled_vvar_move_mv = {settled['vvar_move_v'] * 1e3:.4f}")
        print(f"full_settled_ghz = {settled['frequency'] / 1e9:.6f}")
        if not abs(settled["vvar_move_v"]) < loop.SETTLED_VVAR_V:
            raise SimulationError(f"vvar moved {settled['vvar_move_v'] * 1e3:.3f} mV over the "
                                  f"{loop.SETTLED_SPAN * 1e9:.0f} ns before the end of the hold, not settled")

        # vctrl corrected by the count, and the held run's edges moved to match
        vctrl = start["vctrl"] + (TARGET_HZ - settled["frequency"]) / gain
        held = loop.retimed(settled, TARGET_HZ / settled["frequency"])
    wave, cpu_lock = loop.lock_run(setup, band, vctrl, held, stop=held["first_edge"] + options.stop, kick=kick)
    figures = loop.lock_figures(wave, setup.vdd)
    times, offsets = loop.edge_trajectory(wave, setup.vdd, held["first_edge"])
    time = wave["time"]
    clock = wave["v(clk_ip)"] - wave["v(clk_in)"]
    before = times[0] - 1.5 / loop.REFERENCE_HZ
    start_frequency = loop.cycles_between(time, clock, before - 4 / loop.REFERENCE_HZ, before) * loop.REFERENCE_HZ / 4
    print(f"full_start_vctrl_v = {vctrl:.4f}")
    print(f"full_start_frequency_error_mhz = {(start_frequency - TARGET_HZ) / 1e6:.4f}")
    print(f"full_start_offset_ps = {offsets[0] * 1e12:.2f}")
    if not behavioural:
        vvar = [measure.average(time, wave["v(xtop.vvar)"], begin - 5e-9, begin)
                for begin in (times[0], time[-1])]
        print(f"full_vvar_move_mv = {(vvar[1] - vvar[0]) * 1e3:.4f}")
    for name in ("phase_error_ps", "phase_wander_ps", "power_mw", "vctrl_v", "iq_phase_deg", "output_ghz"):
        print(f"full_{name} = {figures[name]:.4f}")
    print(f"full_settle_20ps_us = {loop.settling_time(times, offsets) * 1e6:.4f}")
    print(f"full_cpu_s = {cpu_lock + start['cpu'] + cpu_settle:.1f}")
    if behavioural:
        print("full_model: not compared, because the run has behavioural leaves")
        return

    # The model from the same start, its blocks measured at the start point
    run = Runner(setup, 1)
    name = "model_held"
    run("model", [(loop.held_deck(setup, band, vctrl, SECANT_STOP, name), name)])
    counted = loop.held_figures(run.wave(name), setup.vdd, HELD_SETTLE, periods=SECANT_PERIODS)
    blocks = model_blocks(run, setup, band, vctrl, gain, counted["ck400_rise"])
    model = timedomain.response(blocks["parameters"], offsets[0], len(offsets) - 1,
                                frequency_error_hz=start_frequency - TARGET_HZ, feed=blocks["feed"]).offsets
    model_times = times[0] + np.arange(len(model)) * PERIOD
    print(f"model_kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"model_static_offset_ps = {blocks['offset'] * 1e12:.3f}")
    print(f"model_error_pct = {loop.largest_gap_pct(offsets, model, offsets[0]):.3f}")
    print(f"model_settle_20ps_us = {loop.settling_time(model_times, model) * 1e6:.4f}")
    print(f"model_final_ps = {float(np.mean(model[-loop.WINDOW_CYCLES:])) * 1e12:.3f}")
    print(f"model_cpu_s = {sum(run.cpu.values()):.1f}")
    plot_full(options.plot or setup.folder / "lock.png", setup.corner, setup.core_view(), times, offsets, model)


def main():
    options = arguments()
    sys.stdout.reconfigure(line_buffering=True)
    folder = options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / options.corner
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    if options.runs == "full" or options.behavioural:
        leaves = set(LEAVES) if options.behavioural == "all" else {name for name in options.behavioural.split(",")
                                                                  if name}
        if leaves - set(LEAVES):
            raise SimulationError(f"unknown leaves {sorted(leaves - set(LEAVES))}")
        full_lock(Setup(folder, options.corner, behavioural=leaves), options, leaves)
        return
    setup = Setup(folder, options.corner)
    run = Runner(setup, options.jobs)
    started = clock.time()
    figures = {}

    # Band and the transistor lock point
    start = loop.locate_band(setup, TARGET_HZ)
    run.cpu["band search"] = start["cpu"]
    band = start["band"]
    point = lock_point(run, setup, start, print)
    held = point["held"]

    # Blocks of the model at this corner
    blocks = model_blocks(run, setup, band, point["vctrl"], point["gain"], held["ck400_rise"])
    node, feed, parameters = blocks["node"], blocks["feed"], blocks["parameters"]
    icp_up, icp_dn, offset, reset = blocks["icp_up"], blocks["icp_dn"], blocks["offset"], blocks["reset"]

    # Settling run
    settling = None
    if options.runs in ("both", "settling"):
        extra = {"vctrl": point["vctrl"],
                 "deck": vco_parameters(point, feed, held["divider_delay"], held["ck400_rise"])}
        settling = settling_run(run, setup, band, extra)

    # Transistor run
    transistor = None
    if options.runs in ("both", "transistor"):
        transistor = transistor_run(run, setup, point, options.step_ps * 1e-12, offset)

    # Figures
    figures["band"] = band
    figures["vctrl_lock_v"] = point["vctrl"]
    figures["v1_residual_mv"] = point["residual"] * 1e3
    figures["kvco_mhz_per_v"] = point["gain"] / 1e6
    figures["icp_up_ua"] = icp_up * 1e6
    figures["icp_dn_ua"] = icp_dn * 1e6
    figures["r_kohm"] = node["r_ohm"] / 1e3
    figures["c1_pf"] = node["c1_f"] * 1e12
    figures["c2_pf"] = node["c2_f"] * 1e12
    figures["feed_kohm"] = node["feed_ohm"] / 1e3
    figures["feed_pf"] = node["feed_f"] * 1e12
    figures["control_fit_error_pct"] = node["fit_error"] * 100
    figures["control_fit_error_sweep_pct"] = node["fit_error_sweep"] * 100
    figures["divider_delay_ps"] = held["divider_delay"] * 1e12
    figures["ck400_rise_ps"] = held["ck400_rise"] * 1e12
    figures["reset_delay_ps"] = reset * 1e12
    figures["static_offset_ps"] = offset * 1e12
    figures["pfd_gain"] = parameters.pfd_gain

    settling_model = step = step_model = None
    if settling is not None:
        start_error = settling["offsets"][0]
        model = timedomain.response(parameters, start_error, len(settling["offsets"]) - 1, feed=feed)
        settling_model = model.offsets
        figures["settling_start_ps"] = start_error * 1e12
        figures["phase_error_ps"] = settling["mean"] * 1e12
        figures["phase_wander_ps"] = settling["spread"] * 1e12
        figures["settling_offset_ps"] = settling["mean"] * 1e12
        figures["settling_us"] = (settling["edges"][-1] - settling["edges"][0]) * 1e6
        model_end = loop.mean_ending_at(settling_model, len(settling_model) - 1)
        figures["settling_model_tail_ps"] = (model_end - offset) * 1e12
        if not abs(figures["settling_model_tail_ps"]) < SETTLING_TAIL * 1e12:
            raise SimulationError(f"the model is still {figures['settling_model_tail_ps']:.2f} ps from its static "
                                  f"offset at the end of the settling run")
        figures["settling_offset_1us_ps"] = loop.mean_ending_at(settling["offsets"], settling["marked"]) * 1e12
        figures["settling_model_1us_ps"] = loop.mean_ending_at(settling_model, settling["marked"]) * 1e12
        figures["settling_model_error_pct"] = loop.largest_gap_pct(settling["offsets"], settling_model, start_error)
        figures["settling_vctrl_v"] = measure.average(settling["wave"]["time"], settling["wave"]["v(vctrl)"],
                                                      settling["edges"][-loop.WINDOW_CYCLES - 1],
                                                      settling["edges"][-1])
        figures["settling_20ps_us"] = loop.settling_time(settling["edges"], settling["offsets"]) * 1e6

    if transistor is not None and len(transistor) == 2:
        plus, minus = transistor
        step, drift = loop.odd_even(plus["offsets"], minus["offsets"])
        model_plus = timedomain.response(parameters, plus["offsets"][0], STEP_CYCLES, feed=feed)
        model_minus = timedomain.response(parameters, minus["offsets"][0], STEP_CYCLES, feed=feed)
        step_model = (model_plus.offsets - model_minus.offsets) / 2
        figures["transistor_step_ps"] = step[0] * 1e12
        figures["transistor_step_10_ps"] = step[STEP_CYCLES] * 1e12
        figures["correction_pct"] = loop.correction_pct(step, STEP_CYCLES)
        figures["model_correction_pct"] = loop.correction_pct(step_model, STEP_CYCLES)
        figures["model_error_pct"] = loop.largest_gap_pct(step[:STEP_CYCLES + 1], step_model, step[0])
        figures["transistor_drift_ps"] = (drift[STEP_CYCLES] - drift[0]) * 1e12
        figures["transistor_offset_ps"] = float(np.mean(drift[:STEP_CYCLES + 1])) * 1e12
    if transistor is not None:
        figures["count_error"] = max(loop.count_error(result["counts"]) for result in transistor)
        figures["iq_phase_deg"] = loop.farthest([result["iq"] for result in transistor], 90.0)
        figures["power_mw"] = float(np.mean([result["power"] for result in transistor])) * 1e3
        if len(transistor) == 1:
            offsets = transistor[0]["offsets"]
            figures["transistor_nostep_move_ps"] = (offsets[STEP_CYCLES] - offsets[0]) * 1e12

    for label, seconds in run.cpu.items():
        figures[f"cpu_{label.replace(' ', '_')}_s"] = seconds
    figures["cpu_total_s"] = sum(run.cpu.values())
    figures["wall_s"] = clock.time() - started
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")

    plot(options.plot or setup.folder / "lock.png", setup.corner, setup.core_view(), settling, settling_model, step, step_model)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, timedomain.ModelError) as error:
        sys.exit(f"loop_bench: {error}")
