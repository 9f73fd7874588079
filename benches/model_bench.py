#!/usr/bin/env python3
# ==============================================================================
# benches/model_bench.py    block measurements and the phase-domain model
# ==============================================================================

import argparse
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import blocks, divider_noise, loop as control, measure  # noqa: E402
from ricq.model import linear, noise, spur  # noqa: E402
from ricq.model.linear import ModelError  # noqa: E402
from ricq.model.parameters import LoopParameters, PlantParameters  # noqa: E402
from ricq.spice import ROOT, Setup, SimulationError, corners  # noqa: E402

NOMINAL_BUDGET = 320e-6 * 10e3 * 160e6
COLD_START = ROOT / "benches" / "cold_start.py"
COLD_START_GUARD = 1800


def arguments():
    parser = argparse.ArgumentParser(description="ricq block measurements and phase-domain model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR or build/model/CORNER)")
    parser.add_argument("--plot", help="PNG of phase noise by source (default: phase_noise_CORNER.png in the folder)")
    parser.add_argument("--divider-stages", action="store_true",
                        help="take the divider source from every stage, with the step run of ricq.divider_noise")
    return parser.parse_args()


class Ledger:
    """CPU seconds of every simulation, by step."""

    def __init__(self):
        self.steps = {}

    def add(self, step, seconds):
        self.steps[step] = self.steps.get(step, 0.0) + seconds

    def run(self, setup, deck, name, step):
        log, seconds = setup.run(deck, name)
        self.add(step, seconds)
        blocks.check_simulation(log, name)
        return log

    @property
    def total(self):
        return sum(self.steps.values())


def children_cpu(since):
    now = os.times()
    return (now.children_user - since.children_user) + (now.children_system - since.children_system)


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

def band_table(setup, ledger, control, targets, temperature=None, label="", chosen_only=None):
    """Bank fit at vmid, the search's bands measured across the window, and the full table."""
    measured = {}
    for band in blocks.BIT_BANDS:
        frequency, _, seconds = blocks.oscillator_frequency(setup, band, control[1], temperature, label)
        ledger.add(f"oscillator{label}", seconds)
        measured[band, control[1]] = frequency
    fitted, misfit = blocks.bank_fit({band: measured[band, control[1]] for band in blocks.BIT_BANDS})
    chosen = [blocks.band_search(fitted, target) for target in targets]
    for band in sorted(set(chosen if chosen_only is None else [chosen[chosen_only]])):
        for vctrl in control:
            if (band, vctrl) not in measured:
                frequency, _, seconds = blocks.oscillator_frequency(setup, band, vctrl, temperature, label)
                ledger.add(f"oscillator{label}", seconds)
                measured[band, vctrl] = frequency
    return blocks.full_table(fitted, measured, control), chosen, measured, misfit


def isf_run(setup, ledger, band, vctrl, carrier):
    period = 1.0 / carrier
    kicks = blocks.kick_times(blocks.SETTLE + 0.2e-9, period)
    stop = kicks[-1] + blocks.KICK_SPACING_CYCLES * period
    name = "isf"
    charges = blocks.kick_charges()
    ledger.add("isf", blocks.run_started(setup, lambda start: blocks.oscillator_deck(
        setup, band, vctrl, stop, name, kicks=blocks.kick_source(kicks, charges), start=start), name))
    wave = measure.load_wrdata(setup.folder / f"{name}.txt")
    time = wave["time"]
    differential = wave["v(ip)"] - wave["v(in)"]
    if np.ptp(differential[time > blocks.SETTLE]) < 0.2:
        raise blocks.BlockError("the oscillator has not started in the kick run")
    crossings = measure.crossings(time, differential, 0.0)
    phases, responses = blocks.kick_responses(crossings, kicks, charges)
    start = blocks.SETTLE - 0.5e-9
    bias_phases, points = blocks.bias_points(wave, start)
    power = -measure.average(time, wave["i(vcore)"], start, blocks.SETTLE) * setup.vdd
    return phases, responses, bias_phases, points, power


def oscillator_noise(setup, ledger, band, vctrl, bias_points):
    """Tank noise at the bias points, with the coils and without them."""
    found = []
    for coils, name in ((True, "tank_noise"), (False, "tank_noise_bare")):
        ledger.run(setup, blocks.noise_deck(setup, band, vctrl, bias_points, name, coils), name, "noise")
        spectra = [blocks.noise_spectrum(setup.folder / f"{name}_{number:02d}.txt")
                   for number in range(len(bias_points))]
        frequencies = spectra[0][0]
        if not all(np.allclose(frequency, frequencies) for frequency, _ in spectra):
            raise blocks.BlockError("the bias points' noise sweeps differ")
        found += [frequencies, np.array([density for _, density in spectra])]
    if not np.allclose(found[0], found[2]):
        raise blocks.BlockError("the runs with and without coils have different sweeps")
    return found[0], found[1], found[3]


def varactor_feeds(setup, ledger, lock):
    """Tuning gain of every section's terminals and the frequency noise of their feeds, at lock."""
    band, vctrl = lock["band"], lock["vctrl"]
    points = {}
    for step in (None,) + blocks.FEED_STEPS:
        name = "feed_base" if step is None else f"feed_{step[1]}{step[0]}"
        ledger.add("feeds", blocks.run_started(setup, lambda start: blocks.feed_step_deck(
            setup, band, vctrl, step, name, start), name))
        points[step] = blocks.feed_point(measure.load_wrdata(setup.folder / f"{name}.txt"))
    base = points.pop(None)
    gains = blocks.feed_gains(base, points)
    name = "feed_noise"
    ledger.run(setup, blocks.feed_noise_deck(setup, band, vctrl, base[1], gains, name), name, "feeds")
    frequencies, density = blocks.noise_spectrum(setup.folder / f"{name}_fm.txt")
    terminals = {}
    for step in blocks.FEED_STEPS:
        for node in blocks.feed_nodes(*step)[0]:
            terminals[node] = blocks.noise_spectrum(setup.folder / f"{name}_{node.split('.')[-1]}.txt")
    terminals["vvar"] = blocks.noise_spectrum(setup.folder / f"{name}_vvar.txt")
    return {"gains": gains, "frequency_hz": frequencies, "fm_hz2_hz": density * 1e12, "terminals": terminals,
            "base_hz": base[0]}


def control_nodes(setup, ledger, locks):
    """Filter, idle pump and QVCO at vctrl, fitted with the varactor feed branch at each lock point."""
    nodes = []
    for lock, reference in zip(locks, blocks.REFERENCES_HZ):
        name = f"control_{reference / 1e6:.0f}"
        ledger.run(setup, control.control_deck(setup, lock["band"], lock["vctrl"], name), name, "control")
        nodes.append(control.control_node(measure.load_wrdata(setup.folder / f"{name}.txt")))
    return nodes


def print_feeds(feeds, kvco):
    for (section, terminal), gain in feeds["gains"].items():
        show(f"feed_gain_{terminal}{section}_mhz_per_v", gain / 1e6)
    channel = sum(gain for (_, terminal), gain in feeds["gains"].items() if terminal == "channel")
    show("feed_gain_channel_sum_mhz_per_v", channel / 1e6)
    show("feed_gain_channel_sum_over_kvco", channel / kvco)
    for node, (frequency, density) in feeds["terminals"].items():
        value = math.sqrt(np.exp(np.interp(math.log(1e6), np.log(frequency), np.log(density))))
        show(f"feed_noise_{node.split('.')[-1]}_nv_per_rthz_1mhz", value * 1e9)
    value = math.sqrt(np.exp(np.interp(math.log(1e6), np.log(feeds["frequency_hz"]), np.log(feeds["fm_hz2_hz"]))))
    show("feed_frequency_noise_hz_per_rthz_1mhz", value)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(path, offsets, shaped_noise, corner, reference, view):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    total = sum(shaped_noise.values())
    for name, density in shaped_noise.items():
        axis.semilogx(offsets, noise.ssb_dbc_hz(np.maximum(density, 1e-30)), linewidth=0.9, label=name)
    axis.semilogx(offsets, noise.ssb_dbc_hz(total), color="black", linewidth=1.4, label="total")
    axis.axvspan(*noise.JITTER_BAND_HZ, color="grey", alpha=0.08)
    axis.set_ylim(-180, -60)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title(f"ricq phase noise by source at {corner}, {reference / 1e6:.0f} MHz reference "
                   f"(model estimate, {view} core)", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Cold start and drift
# ------------------------------------------------------------------------------

def cold_start(parameters_path):
    """Run the sequencer's own cold-start bench on the parameters; returns its figures and CPU s."""
    if not COLD_START.is_file():
        raise SimulationError(f"{COLD_START.relative_to(ROOT)} is missing, so cold start and drift are not run")
    before = os.times()
    # its own folder beside the parameters, so that model runs side by side do not share one
    result = subprocess.run([sys.executable, str(COLD_START), str(parameters_path),
                             "--folder", str(parameters_path.parent / "cold_start")], cwd=ROOT,
                            capture_output=True, text=True, timeout=COLD_START_GUARD)
    after = os.times()
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    (parameters_path.parent / "cold_start.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"cold_start.py exited {result.returncode}, see cold_start.log")
    return blocks.printed_figures(result.stdout), seconds


def other_temperature(temperature):
    """The far end of the specification's -40 to 125 C range."""
    return 125.0 if temperature < 42.5 else -40.0


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def measure_blocks(setup, ledger, stages=False):
    vdd = setup.vdd
    low, high = blocks.WINDOW_MARGIN, round(vdd - blocks.WINDOW_MARGIN, 4)
    targets = [reference * blocks.DIVISION for reference in blocks.REFERENCES_HZ]
    found = {}

    # filter and pump sweeps, which also give vmid
    ledger.run(setup, blocks.filter_deck(setup), "filter", "filter")
    found["filter"] = blocks.filter_values(measure.load_wrdata(setup.folder / "filter.txt"))
    ledger.run(setup, blocks.pump_static_deck(setup, low, high), "pump_static", "pump")
    ledger.run(setup, blocks.bias_op_deck(setup), "bias_op", "pump")
    vmid = blocks.bias_vmid(setup.folder / "bias_op.txt")
    control = (low, round(vmid, 4), high)
    found["control"] = control

    # band table and lock points at the corner
    table, chosen, measured, misfit = band_table(setup, ledger, control, targets)
    found.update(table=table, chosen=chosen, misfit=misfit)
    locks = []
    for band, target in zip(chosen, targets):
        vctrl, gain = blocks.lock_point(control, [measured[band, point] for point in control], target)
        locks.append({"band": band, "vctrl": vctrl, "kvco": gain})
    found["locks"] = locks
    found["nodes"] = control_nodes(setup, ledger, locks)

    # the same at the other end of the temperature range, for the drift case
    temperature = float(os.environ.get("SIGNOFF_TEMP", corners()[setup.corner]["temp"]))
    found["temperature_hot"] = other_temperature(temperature)
    hot, _, _, hot_misfit = band_table(setup, ledger, control, targets, found["temperature_hot"], "_hot",
                                       chosen_only=1)
    found.update(table_hot=hot, misfit_hot=hot_misfit)

    # pump currents at each lock point, detector charge and ripple at the nominal one
    found["pump"] = [blocks.pump_currents(setup.folder, lock["vctrl"]) for lock in locks]
    nominal = locks[1]
    deck, rises = blocks.detector_deck(setup, nominal["vctrl"], "detector")
    ledger.run(setup, deck, "detector", "detector")
    found["detector"] = blocks.detector_figures(measure.load_wrdata(setup.folder / "detector.txt"), rises, vdd)

    # divider delay and its converter's edge
    ledger.run(setup, blocks.divider_deck(setup, targets[1], "divider"), "divider", "divider")
    found["divider"], found["converter_slew"] = blocks.divider_delays(
        measure.load_wrdata(setup.folder / "divider.txt"), vdd, targets[1])

    # oscillator sensitivity and noise at the nominal lock point
    phases, responses, bias_phases, points, power = isf_run(setup, ledger, nominal["band"], nominal["vctrl"],
                                                            targets[1])
    found.update(isf_phases=phases, isf=responses, bias_phases=bias_phases, core_power=power)
    found["tank_noise"] = oscillator_noise(setup, ledger, nominal["band"], nominal["vctrl"], points)

    # pump, reference buffer and converter noise
    ledger.run(setup, blocks.pump_noise_deck(setup, nominal["vctrl"], "pump_noise"), "pump_noise", "noise")
    found["pump_noise"] = blocks.noise_spectrum(setup.folder / "pump_noise.txt")
    ledger.run(setup, blocks.refbuf_sweep_deck(setup), "refbuf_sweep", "noise")
    trip = blocks.trip_point(measure.load_wrdata(setup.folder / "refbuf_sweep.txt"), vdd / 2)
    ledger.run(setup, blocks.refbuf_noise_deck(setup, trip, "refbuf_noise"), "refbuf_noise", "noise")
    found["refbuf_noise"] = blocks.edge_spectra(setup.folder / "refbuf_noise.txt")
    ledger.run(setup, blocks.converter_noise_deck(setup, "converter_noise"), "converter_noise", "noise")
    found["converter_noise"] = blocks.edge_spectra(setup.folder / "converter_noise.txt")

    # varactor feeds at the nominal lock point
    found["feeds"] = varactor_feeds(setup, ledger, nominal)

    # every divider stage: frozen noise, device noise and one run of steps (make model-stages only: the
    # step run alone takes 830 to 990 CPU s a corner, beyond what a corner of CI may use)
    if stages:
        found["divider_noise"] = divider_stages(setup, ledger, targets[1])
    return found


def divider_stages(setup, ledger, frequency):
    wave = measure.load_wrdata(setup.folder / "divider.txt")
    fb_edges = measure.window(measure.crossings(wave["time"], wave["v(fb)"], setup.vdd / 2, "rise"),
                              1e-9, blocks.DIVIDER_STOP)
    return divider_noise.measure_stages(setup, lambda deck, name, step: ledger.run(setup, deck, name, step),
                                        fb_edges, frequency, blocks.REFERENCES_HZ[1], blocks.NOISE_SWEEP)


def converter_white(found, reference):
    """Fast part of the converter's edge variance at its self-biased trip point, as the model took it."""
    frequencies, referred, gain_squared = found["converter_noise"]
    signal = np.exp(np.interp(math.log(4 * reference), np.log(frequencies), np.log(gain_squared)))
    referral = np.where(frequencies < 4 * reference, np.maximum(gain_squared, signal), gain_squared)
    output = referred * gain_squared ** 2 / referral
    return noise.frozen_white_variance(frequencies, output, gain_squared, found["converter_slew"], reference)


def divider_edges(found, reference, offsets):
    """Phase noise of the divider's edges at the detector input, and each stage's white and slow jitter."""
    stages = divider_noise.stage_noise(found["divider_noise"], reference, converter_white(found, reference))
    slow_hz = found["divider_noise"]["slow_hz"]
    density = np.zeros_like(offsets)
    jitter = {}
    for label, parts in stages.items():
        stage_density, white, slow = noise.stage_edge_noise(slow_hz, parts["slow_s2_hz"], parts["white_s2"],
                                                            reference, offsets)
        density = density + stage_density
        jitter[label] = (white, slow)
    return density, jitter


def print_divider_edges(jitter):
    print("divider edge jitter by stage (model estimate: white from frozen .noise, slow from device noise "
          "through measured step sensitivities)")
    # A frozen TSPC or PFD output closes a loop of three gates that the clock opens in operation
    bounds = [label for label in jitter if label.startswith(("tspc", "pfd"))]
    print(f"white parts of {', '.join(bounds)} are read at a frozen output and are rough bounds, not estimates")
    for label, (white, slow) in jitter.items():
        show(f"edge_white_fs[{label}]", white * 1e15)
        show(f"edge_slow_fs[{label}]", slow * 1e15)
    show("divider_edge_white_fs", math.sqrt(sum(white ** 2 for white, _ in jitter.values())) * 1e15)
    show("divider_edge_slow_fs", math.sqrt(sum(slow ** 2 for _, slow in jitter.values())) * 1e15)


def print_blocks(found):
    filter_values = found["filter"]
    show("filter_r_kohm", filter_values["r_ohm"] / 1e3)
    show("filter_c1_pf", filter_values["c1_f"] * 1e12)
    show("filter_c2_pf", filter_values["c2_f"] * 1e12)
    show("vmid_v", found["control"][1])
    show("bank_fit_misfit_pct", 100 * found["misfit"])
    show("bank_fit_misfit_hot_pct", 100 * found["misfit_hot"])
    for reference, lock, (up, dn) in zip(blocks.REFERENCES_HZ, found["locks"], found["pump"]):
        label = f"[{reference / 1e6:.0f}]"
        print(f"reference {reference / 1e6:.0f} MHz: band {lock['band']} from the search at vmid")
        show(f"lock_band{label}", lock["band"])
        show(f"lock_vctrl_v{label}", lock["vctrl"])
        show(f"kvco_mhz_per_v{label}", lock["kvco"] / 1e6)
        show(f"icp_up_ua{label}", up * 1e6)
        show(f"icp_dn_ua{label}", dn * 1e6)
    for reference, node in zip(blocks.REFERENCES_HZ, found["nodes"]):
        label = f"[{reference / 1e6:.0f}]"
        show(f"node_r_kohm{label}", node["r_ohm"] / 1e3)
        show(f"node_c1_pf{label}", node["c1_f"] * 1e12)
        show(f"node_c2_pf{label}", node["c2_f"] * 1e12)
        show(f"feed_kohm{label}", node["feed_ohm"] / 1e3)
        show(f"feed_pf{label}", node["feed_f"] * 1e12)
        show(f"feed_pole_mhz{label}", 1e-6 / (2 * math.pi * node["feed_ohm"] * node["feed_f"]))
        show("control_fit_error_pct", 100 * node["fit_error"])
        show(f"control_fit_error_sweep_pct{label}", 100 * node["fit_error_sweep"])
    detector = found["detector"]
    show("pump_charge_fc_per_ps", detector["charge_a"] * 1e3)
    show("lock_offset_ps", detector["balance_s"] * 1e12)
    show("overlap_ps", detector["overlap_s"] * 1e12)
    show("lock_current_fundamental_ua",
         spur.harmonic_amplitude(detector["lock_time"], detector["lock_current_a"], 0.0, blocks.PERIOD) * 1e6)
    for name, delay in found["divider"].items():
        show(f"delay_{name}_ps", delay * 1e12)
    show("divider_delay_ps", sum(found["divider"].values()) * 1e12)
    show("qvco_power_mw", found["core_power"] * 1e3)
    coefficients = noise.fourier_fit(found["isf_phases"], found["isf"])
    fitted = noise.fourier_value(coefficients, np.arange(240) / 240)
    show("isf_rms_rad_per_pc", math.sqrt(np.mean(fitted ** 2)) * 1e-12)
    show("isf_mean_rad_per_pc", coefficients[0] * 1e-12)
    print_feeds(found["feeds"], found["locks"][1]["kvco"])


def model_figures(found, corner, temperature, plot_path, view):
    filter_values = found["filter"]
    detector = found["detector"]
    reference_up, reference_dn = found["pump"][1]
    divider_delay = sum(found["divider"].values())
    frequencies, density, bare = found["tank_noise"]
    offsets = noise.OFFSETS_HZ
    carrier = blocks.REFERENCES_HZ[1] * blocks.DIVISION
    oscillator = noise.oscillator_phase_noise(found["isf_phases"], found["isf"], found["bias_phases"],
                                              frequencies, density, carrier, offsets_hz=offsets, slow_a2_hz=bare)
    pump_frequency, pump_density = found["pump_noise"]
    duty = detector["overlap_s"] / blocks.PERIOD
    pump_current = noise.switched_noise(pump_frequency, pump_density, duty, blocks.REFERENCES_HZ[1], offsets)
    feeds = noise.varactor_feed_noise(found["feeds"]["frequency_hz"], found["feeds"]["fm_hz2_hz"], offsets)

    results = []
    nominal_jitter = None
    for reference, lock, (up, dn), node in zip(blocks.REFERENCES_HZ, found["locks"], found["pump"], found["nodes"]):
        label = f"[{reference / 1e6:.0f}]"
        # the detector's charge per second of offset, scaled to the pump current at this lock point
        icp = detector["charge_a"] * (up + dn) / (reference_up + reference_dn)
        loop = linear.Loop.sampled(icp, node["r_ohm"], node["c1_f"], node["c2_f"], lock["kvco"], blocks.DIVISION,
                                   reference, divider_delay, node["feed_ohm"], node["feed_f"])
        figures = linear.figures(loop)
        refbuf, refbuf_jitter = noise.edge_phase_noise(*found["refbuf_noise"], detector["ref_in_slew_v_per_s"],
                                                       reference, reference, offsets)
        if "divider_noise" in found:
            divider, stage_jitter = divider_edges(found, reference, offsets)
            converter_jitter = math.hypot(*stage_jitter["conv"])
        else:
            # the converter alone, its frozen noise referred through its gain at 4 times the reference
            divider, converter_jitter = noise.edge_phase_noise(*found["converter_noise"], found["converter_slew"],
                                                               reference, 4 * reference, offsets)
            stage_jitter = None
        sources = {"oscillator": ("oscillator", oscillator), "pump": ("pump", pump_current),
                   "reference buffer": ("input", refbuf), "divider": ("input", divider)}
        sources["varactor feeds"] = ("frequency", feeds)
        shaped_noise = noise.shaped(loop, sources, offsets, temperature)
        total = sum(shaped_noise.values())
        jitter = noise.integrated_jitter_s(offsets, total, reference * blocks.DIVISION)
        current = spur.harmonic_amplitude(detector["lock_time"], detector["lock_current_a"], 0.0, blocks.PERIOD)
        ripple_vctrl = current * abs(loop.filter_impedance(2j * math.pi * reference))
        ripple = current * abs(loop.tuning_impedance(2j * math.pi * reference))
        ref_spur = spur.spur_dbc(ripple, lock["kvco"], reference)
        budget = (up + dn) / 2 * filter_values["r_ohm"] * lock["kvco"] / NOMINAL_BUDGET
        print(f"reference {reference / 1e6:.0f} MHz: model of the loop at band {lock['band']}, "
              f"vctrl {lock['vctrl']:.3f} V")
        show(f"loop_budget{label}", budget)
        show(f"crossover_mhz{label}", figures["crossover_mhz"])
        show(f"phase_margin_deg{label}", figures["phase_margin_deg"])
        show("bandwidth_mhz", figures["bandwidth_mhz"])
        show("peaking_db", figures["peaking_db"])
        print("jitter_estimate_ps is a model estimate: device noise from .noise, shaped by the loop; "
              "ngspice transients carry no device noise")
        show("jitter_estimate_ps", jitter * 1e12)
        show("ref_spur_dbc", ref_spur)
        show(f"ripple_fundamental_uv{label}", ripple_vctrl * 1e6)
        show(f"ripple_varactor_uv{label}", ripple * 1e6)
        show(f"refbuf_edge_jitter_fs{label}", refbuf_jitter * 1e15)
        show(f"converter_edge_jitter_fs{label}", converter_jitter * 1e15)
        for name, density_out in shaped_noise.items():
            show(f"jitter_{name.replace(' ', '_')}_ps{label}", noise.integrated_jitter_s(
                offsets, density_out, reference * blocks.DIVISION) * 1e12)
        results.append(shaped_noise)
        if reference == blocks.REFERENCES_HZ[1]:
            nominal_jitter = stage_jitter
    if nominal_jitter is None:
        print("divider source: the converter alone, its frozen .noise referred through its gain at 4 times the "
              "reference; the stages of make model-stages were not run")
    else:
        print_divider_edges(nominal_jitter)

    at_1mhz = float(noise.ssb_dbc_hz(np.interp(1e6, offsets, oscillator)))
    show("qvco_phase_noise_1mhz_dbc_hz", at_1mhz)
    show("qvco_fom_db", noise.figure_of_merit_db(at_1mhz, 1e6, carrier, found["core_power"]))
    plot(plot_path, offsets, results[1], corner, blocks.REFERENCES_HZ[1], view)


def plant_parameters(found):
    filter_values = found["filter"]
    detector = found["detector"]
    lock = found["locks"][1]
    up, dn = found["pump"][1]
    loop = LoopParameters(
        reference_hz=blocks.REFERENCES_HZ[1], division=blocks.DIVISION, icp_up_a=up, icp_dn_a=dn,
        r_ohm=filter_values["r_ohm"], c1_f=filter_values["c1_f"], c2_f=filter_values["c2_f"],
        kvco_hz_per_v=lock["kvco"], vctrl_lock_v=lock["vctrl"], reset_delay_s=detector["overlap_s"],
        pfd_gain=detector["charge_a"] / ((up + dn) / 2), divider_delay_s=sum(found["divider"].values()),
        lock_offset_s=detector["balance_s"])
    return PlantParameters(loop=loop, band_vctrl_v=list(found["control"]), band_hz=found["table"],
                           band_hz_hot=found["table_hot"], vmid_v=found["control"][1])


def main():
    options = arguments()
    started = os.times()
    folder = options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / options.corner
    setup = Setup(folder, options.corner)
    ledger = Ledger()
    temperature = float(os.environ.get("SIGNOFF_TEMP", corners()[setup.corner]["temp"]))
    plot_path = options.plot or setup.folder / f"phase_noise_{setup.corner}.png"
    print(f"model bench at {setup.corner} ({temperature:g} C, {setup.vdd:g} V), {setup.core_view()} core, "
          "other blocks schematic")

    try:
        found = measure_blocks(setup, ledger, options.divider_stages)
        print_blocks(found)
        model_figures(found, setup.corner, temperature, plot_path, setup.core_view())
        parameters = plant_parameters(found)
        parameters_path = setup.folder / "PARAMS.json"
        parameters.to_json(parameters_path)
        print(f"plant parameters written to {parameters_path}; band_hz_hot is at {found['temperature_hot']:g} C")
    except (SimulationError, measure.MeasureError, ModelError) as error:
        for step, seconds in ledger.steps.items():
            show(f"cpu_{step}_s", seconds)
        # failed runs are counted here too
        show("cpu_children_s", children_cpu(started))
        sys.exit(f"model_bench: {error}")

    for step, seconds in ledger.steps.items():
        show(f"cpu_{step}_s", seconds)
    show("cpu_simulation_s", ledger.total)
    sys.stdout.flush()

    try:
        figures, seconds = cold_start(parameters_path)
    except (SimulationError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        show("cpu_children_s", children_cpu(started))
        sys.exit(f"model_bench: {error}")
    print("cold start and drift from benches/cold_start.py, the sequencer RTL around ricq.model.plant")
    for name, value in figures.items():
        show(name, value)
    show("cpu_cold_start_s", seconds)
    show("cpu_children_s", children_cpu(started))


if __name__ == "__main__":
    main()
