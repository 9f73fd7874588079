#!/usr/bin/env python3
# ==============================================================================
# benches/converter_jitter.py    converter edge jitter from seeded device noise
# ==============================================================================

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import blocks, jitter_measure, measure  # noqa: E402
from ricq.cp_measure import printed  # noqa: E402
from ricq.measure import MeasureError  # noqa: E402
from ricq.model import noise  # noqa: E402
from ricq.spice import CIRCUITS, ROOT, Setup, SimulationError, corners  # noqa: E402

CELLS = ["ricq_bias", "ricq_div2_cml", "ricq_cml2cmos", "ricq_div2_tspc", "ricq_pfd"]
CONVERTER = "ricq_cml2cmos"
FROZEN_PORTS = {"vdd": "vdd", "vss": "0", "en": "en", "vbn_cml": "vbn_cml", "in_p": "in_p", "in_n": "in_n", "out": "ck800"}

INPUT_HZ = 6.4e9
REFERENCE_HZ = INPUT_HZ / blocks.DIVISION
D2_PERIOD = 4 / INPUT_HZ
CK800_PERIOD = 8 / INPUT_HZ
CK800_HZ = 1 / CK800_PERIOD
SOURCE_OHMS = 150
SAMPLES = 1024
HARMONICS = 16

# Noise sources hold each sample for NOISE_STEP, which keeps their density
# flat to within 1 % up to 10 GHz, above the converter's unity gain.
NOISE_STEP = 5e-12
MAX_STEP = "2.5p"
WHITE_HZ = 2e9
SETTLE = 10e-9
EDGES = 300
SEEDS = (11, 12)
TOLERANCE = 0.25 * CK800_PERIOD

# Step runs for the slow noise
STEP_AT = SETTLE + 3 * CK800_PERIOD
STEP_EDGES = 40
STEP_AMPS = 0.5e-6
MODEL_BAND_HZ = (1e3, REFERENCE_HZ / 2)


# ------------------------------------------------------------------------------
# Converter netlist
# ------------------------------------------------------------------------------

def converter_text(setup):
    # from the run's own netlist, so that an edit to circuits/ cannot reach a run under way
    text = setup.netlist.read_text()
    match = re.search(rf"^\.subckt\s+{CONVERTER}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"no subcircuit {CONVERTER} in {setup.netlist}")
    return match.group(1).split(), match.group(2)


def noisy_devices(body):
    """Instance, noise terminals and full line of every transistor and resistor."""
    devices = []
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[1:] if re.match(r"sg13_lv_[np]mos$|rppd$", word)), None)
        if model is None:
            continue
        nodes = words[1:words.index(model)]
        if model == "rppd":
            devices.append({"name": words[0], "model": model, "nodes": nodes, "pair": (nodes[0], nodes[1]),
                            "words": words})
        else:
            devices.append({"name": words[0], "model": model, "nodes": nodes, "pair": (nodes[0], nodes[2]),
                            "words": words})
    if not devices:
        raise MeasureError(f"{CONVERTER} holds no transistor or resistor")
    return devices


def source_line(device, wave):
    first, second = device["pair"]
    return f"inoise_{device['name']} {first} {second} dc 0 {wave}".rstrip() + "\n"


def converter_with_sources(setup, waves):
    """The converter as a new subcircuit with one current source across every noisy device."""
    ports, body = converter_text(setup)
    devices = noisy_devices(body)
    lines = "".join(source_line(device, waves.get(device["name"], "")) for device in devices)
    return f".subckt {CONVERTER}_noisy {' '.join(ports)}\n{body.strip()}\n\n* noise sources\n{lines}.ends\n"


def third_stage(path=CIRCUITS / "ricq_divider.sp"):
    """The third CML stage's instance line as the divider holds it, with the bench's own node names."""
    text = pathlib.Path(path).read_text()
    match = re.search(r"^xdiv3\s+(.*?)\s*(?:\$.*)?$", text, re.M)
    if not match:
        raise MeasureError("no third CML stage xdiv3 in ricq_divider")
    words = match.group(1).split()
    if "ricq_div2_cml" not in words:
        raise MeasureError(f"xdiv3 is not a ricq_div2_cml: {match.group(0)}")
    ports = ["vdd", "0", "en", "vbn_cml", "d2_p", "d2_n", "d3_p", "d3_n"]
    return "xdiv3 " + " ".join(ports + words[words.index("ricq_div2_cml"):])


def node_name(node, ports):
    return ports[node] if node in ports else f"xconv.{node}"


# ------------------------------------------------------------------------------
# Input waveform from the divider chain
# ------------------------------------------------------------------------------

def second_stage_period(setup):
    """Harmonics of d2, taken from the noiseless divider chain once it has settled."""
    setup.run(blocks.divider_deck(setup, INPUT_HZ, "chain"), "chain")
    wave = measure.load_wrdata(setup.folder / "chain.txt")
    time = wave["time"]
    delays, slew = blocks.divider_delays(wave, setup.vdd, INPUT_HZ)
    rises = measure.window(measure.crossings(time, wave["v(xdivider.d2_p)"] - wave["v(xdivider.d2_n)"], 0.0),
                           blocks.DIVIDER_SETTLE, blocks.DIVIDER_STOP - D2_PERIOD)
    if len(rises) < 1:
        raise MeasureError("d2 does not toggle after the divider settles")
    grid = rises[-1] + np.arange(SAMPLES) * D2_PERIOD / SAMPLES
    series = {}
    for side in ("p", "n"):
        values = np.interp(grid, time, wave[f"v(xdivider.d2_{side})"])
        spectrum = np.fft.rfft(values) / SAMPLES
        spectrum[1:] *= 2
        spectrum[HARMONICS + 1:] = 0
        rebuilt = np.fft.irfft(spectrum * SAMPLES / np.where(np.arange(spectrum.size) > 0, 2, 1), SAMPLES)
        misfit = float(np.max(np.abs(rebuilt - values)))
        if misfit > 0.02 * np.ptp(values):
            raise MeasureError(f"{HARMONICS} harmonics miss d2_{side} by {misfit * 1e3:.1f} mV")
        series[side] = (spectrum[:HARMONICS + 1], misfit)
    return series, delays, slew


def fourier_source(spectrum):
    # A sum of harmonics sets no breakpoints, which a sampled PWL would every sample
    terms = [f"{spectrum[0].real:.6f}"]
    for order in range(1, spectrum.size):
        terms.append(f"{spectrum[order].real:+.6f}*cos({2 * math.pi * order / D2_PERIOD:.8e}*time)"
                     f"{-spectrum[order].imag:+.6f}*sin({2 * math.pi * order / D2_PERIOD:.8e}*time)")
    return "v = " + "\n+ ".join(terms)


# ------------------------------------------------------------------------------
# Device noise at the trip point
# ------------------------------------------------------------------------------

def trip_point(setup, devices):
    """Node voltages at the frozen switching point, and the load that each input puts on its source."""
    nodes = sorted({node for device in devices for node in device["nodes"]} - {"vss"})
    vectors = [f"v({node_name(node, FROZEN_PORTS)})" for node in nodes]
    loads = [f"load_{side}_ff" for side in ("p", "n")]
    admittance = "".join(f"let {name} = 1e15*imag((v(in_common)-v(in_{side}))/{blocks.CONVERTER_SOURCE_OHMS}"
                         f"/v(in_{side}))/(2*pi*{CK800_HZ:.4g})\nprint {name}\n"
                         for name, side in zip(loads, ("p", "n")))
    deck = ("* converter trip point\n" + setup.includes() + blocks.converter_circuit(setup)
            + ".control\nop\nprint " + " ".join(vectors)
            + f"\nac lin 1 {CK800_HZ:.4g} {CK800_HZ:.4g}\n" + admittance + ".endc\n.end\n")
    log, _ = setup.run(deck, "trip_point")
    values = printed(log, vectors + loads)
    for name in loads:
        figure(f"input_{name}", f"{values[name]:.2f}")
    found = {node: values[vector] for node, vector in zip(nodes, vectors)}
    found["vss"] = 0.0
    if abs(found["out"] - setup.vdd / 2) > 0.2 * setup.vdd:
        raise MeasureError(f"ck800 sits at {found['out']:.3f} V at the trip point")
    return found


def replica_deck(setup, devices, voltages, name):
    """Every device alone at its trip-point voltages, its noise current read through a 1 Ohm CCVS."""
    lines, commands = [], []
    for device in devices:
        tag = device["name"]
        terminals = []
        for position, node in enumerate(device["nodes"]):
            fixed = f"f_{tag}_{position}"
            lines.append(f"vfix_{tag}_{position} {fixed} 0 dc {voltages[node]:.6f}" + (" ac 1" if position == 1 else ""))
            if position == 0:
                lines.append(f"vmeas_{tag} {fixed} m_{tag} dc 0")
                terminals.append(f"m_{tag}")
            else:
                terminals.append(fixed)
        words = device["words"]
        model_index = words.index(device["model"])
        lines.append(f"xr_{tag} {' '.join(terminals)} {' '.join(words[model_index:])}")
        lines.append(f"hout_{tag} out_{tag} 0 vmeas_{tag} 1")
        # each noise run adds a spectrum plot and a total plot
        commands.append(f"noise v(out_{tag}) vfix_{tag}_1 {blocks.NOISE_SWEEP}\n"
                        f"wrdata {name}_{tag}.txt noise{2 * len(commands) + 1}.onoise_spectrum")
    return ("* converter devices alone at the trip point\n" + setup.includes() + "\n".join(lines)
            + "\n.control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(commands) + "\n.endc\n.end\n")


def device_noise(setup, devices):
    """Noise current density (A^2/Hz) of each device over the sweep."""
    voltages = trip_point(setup, devices)
    setup.run(replica_deck(setup, devices, voltages, "device_noise"), "device_noise")
    spectra = {}
    for device in devices:
        wave = measure.load_wrdata(setup.folder / f"device_noise_{device['name']}.txt")
        frequency, density = (wave[key] for key in list(wave)[:2])
        if np.any(density <= 0):
            raise MeasureError(f"{device['name']}: no noise at its trip point")
        spectra[device["name"]] = (frequency, density ** 2)
    return spectra


def white_level(spectrum):
    frequency, density = spectrum
    return float(np.exp(np.interp(math.log(WHITE_HZ), np.log(frequency), np.log(density))))


# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------

def jitter_deck(setup, series, waves, stop, seed, name):
    # setseed, because the header's own .option seed would win over a second one
    tran = blocks.transient("1p", stop, MAX_STEP, ["v(ck800)", "v(d3_p)", "v(d3_n)", "i(vconv)"], name)
    if tran.count("\nrun\n") != 1:
        raise SimulationError("the transient's control block has no single run line")
    tran = tran.replace("\nrun\n", f"\nsetseed {seed}\nrun\n")
    return (f"* converter jitter, noise seed {seed}\n" + setup.includes() + converter_with_sources(setup, waves) + f"""
vdd vdd 0 {setup.vdd}
ven en 0 {setup.vdd}
xbias vdd 0 en ibias vbn_cml vvar vmid ricq_bias
xibload ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* d2 as the chain gives it, behind a source resistance
bd2_p d2_source_p 0 {fourier_source(series["p"][0])}
bd2_n d2_source_n 0 {fourier_source(series["n"][0])}
rd2_p d2_source_p d2_p {SOURCE_OHMS}
rd2_n d2_source_n d2_n {SOURCE_OHMS}

* third CML stage, converter and the TSPC stages with the PFD as in ricq_top
{third_stage()}
vconv vdd_conv 0 {setup.vdd}
xconv vdd_conv 0 en vbn_cml d3_p d3_n ck800 {CONVERTER}_noisy
xdiv4 vdd 0 en ck800 ck400 ricq_div2_tspc
xdiv5 vdd 0 en ck400 fb ricq_div2_tspc
vref ref 0 0
xpfd vdd 0 ref fb up up_b dn dn_b ricq_pfd
""" + tran)


def noise_waves(devices, densities, scale):
    # A held sample of variance s^2 over NOISE_STEP has a one-sided density 2 s^2 NOISE_STEP
    return {device["name"]: f"trrandom(2 {NOISE_STEP:.3g} 0 "
            f"{scale * math.sqrt(densities[device['name']] / (2 * NOISE_STEP)):.5e} 0)" for device in devices}


def rising_edges(setup, name, start, stop):
    wave = measure.load_wrdata(setup.folder / f"{name}.txt")
    edges = measure.window(measure.crossings(wave["time"], wave["v(ck800)"], setup.vdd / 2), start, stop)
    return edges, wave


def input_slew(wave, start, stop):
    # as the model bench takes it: half the differential d3, at its zero crossing
    single = (wave["v(d3_n)"] - wave["v(d3_p)"]) / 2
    crossing = measure.window(measure.crossings(wave["time"], single, 0.0), start, stop)
    if len(crossing) == 0:
        raise MeasureError("no converter input edge in the window")
    return float(np.median(np.interp(crossing, wave["time"], np.gradient(single, wave["time"]))))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure(name, value):
    print(f"{name:<34} = {value}")


def arguments():
    parser = argparse.ArgumentParser(description="converter edge jitter from seeded device noise")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--edges", type=int, default=EDGES, help="rising ck800 edges a seed")
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS)
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--folder", help="run folder (default build/converter_jitter/CORNER)")
    return parser.parse_args()


def main():
    options = arguments()
    folder = pathlib.Path(options.folder or ROOT / "build" / "converter_jitter" / options.corner)
    setup = Setup(folder, options.corner, cells=CELLS)
    temperature = corners()[options.corner]["temp"]
    figure("corner", f"{options.corner} ({temperature} C, {setup.vdd} V), schematic")

    # chain and the d2 period
    series, delays, chain_slew = second_stage_period(setup)
    figure("chain_converter_delay_ps", f"{delays['conv'] * 1e12:.1f}")
    figure("chain_input_slew_v_per_ns", f"{chain_slew * 1e-9:.3f}")
    figure("d2_fourier_misfit_mv", f"{max(misfit for _, misfit in series.values()) * 1e3:.2f} ({HARMONICS} harmonics)")

    # model estimate as the model bench makes it
    setup.run(blocks.converter_noise_deck(setup, "converter_noise"), "converter_noise")
    frequency, referred, gain = blocks.edge_spectra(setup.folder / "converter_noise.txt")
    _, model_jitter = noise.edge_phase_noise(frequency, referred, gain, chain_slew, REFERENCE_HZ, 4 * REFERENCE_HZ)
    figure("model_edge_jitter_fs", f"{model_jitter * 1e15:.0f}")

    # device noise at the trip point
    _, body = converter_text(setup)
    devices = noisy_devices(body)
    spectra = device_noise(setup, devices)
    white = {name: white_level(spectrum) for name, spectrum in spectra.items()}
    print(f"device noise at the trip point, white level at {WHITE_HZ / 1e9:g} GHz (pA/rtHz)")
    for name, level in white.items():
        figure(f"white_{name}_pa_rthz", f"{math.sqrt(level) * 1e12:.3f}")

    # noiseless twins, seeded runs and current steps, run side by side
    stop = SETTLE + (options.edges + 2) * CK800_PERIOD
    step_stop = STEP_AT + STEP_EDGES * CK800_PERIOD
    seed = options.seeds[0]
    decks = {"jitter_clean": jitter_deck(setup, series, noise_waves(devices, white, 0.0), stop, seed, "jitter_clean"),
             "step_clean": jitter_deck(setup, series, {}, step_stop, seed, "step_clean")}
    for number in options.seeds:
        name = f"jitter_seed{number}"
        decks[name] = jitter_deck(setup, series, noise_waves(devices, white, 1.0), stop, number, name)
    for device in devices:
        for sign, label in ((1, "up"), (-1, "down")):
            name = f"step_{device['name']}_{label}"
            wave = {device["name"]: f"pwl(0 0 {STEP_AT:.6e} 0 {STEP_AT + 1e-12:.6e} {sign * STEP_AMPS:.3e})"}
            decks[name] = jitter_deck(setup, series, wave, step_stop, seed, name)
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        runs = {name: pool.submit(setup.run, deck, name) for name, deck in decks.items()}
        cpu = {name: run.result()[1] for name, run in runs.items()}

    window = (SETTLE, stop - CK800_PERIOD)
    clean, clean_wave = rising_edges(setup, "jitter_clean", *window)
    figure("bench_input_slew_v_per_ns", f"{input_slew(clean_wave, *window) * 1e-9:.3f}")
    figure("converter_supply_ua", f"{-measure.average(clean_wave['time'], clean_wave['i(vconv)'], *window) * 1e6:.1f}")
    periods = np.diff(clean)
    # the first TSPC stage loads ck800 differently in its two states, so the periods alternate
    figure("clean_period_alternation_ps", f"{np.ptp(periods) * 1e12:.2f}")
    if abs(np.mean(periods) - CK800_PERIOD) > 1e-3 * CK800_PERIOD:
        raise MeasureError(f"ck800 runs at a period of {np.mean(periods) * 1e12:.2f} ps")
    shifts = []
    for number in options.seeds:
        noisy, _ = rising_edges(setup, f"jitter_seed{number}", *window)
        shift = jitter_measure.deviations(noisy, clean, TOLERANCE)
        found = jitter_measure.rms_jitter(shift)
        figure(f"white_edge_jitter_fs[seed {number}]", f"{found['rms_s'] * 1e15:.0f} +- {found['error_s'] * 1e15:.0f}"
               f" ({found['count']} edges, lag-one correlation {found['correlation']:.2f})")
        shifts.append(shift - np.mean(shift))
    pooled = jitter_measure.rms_jitter(np.concatenate(shifts))
    figure("white_edge_jitter_fs", f"{pooled['rms_s'] * 1e15:.0f} +- {pooled['error_s'] * 1e15:.0f}"
           f" ({pooled['count']} edges, seeds {' '.join(str(number) for number in options.seeds)})")

    # slow noise through the response of the edges to a current step in each device
    base, _ = rising_edges(setup, "step_clean", SETTLE, step_stop)
    slow_band = (frequency >= MODEL_BAND_HZ[0]) & (frequency <= MODEL_BAND_HZ[1])
    slow_density = np.zeros(np.count_nonzero(slow_band))
    print(f"slow noise below {MODEL_BAND_HZ[1] / 1e6:g} MHz, edge shift per current step in each device")
    for device in devices:
        responses = []
        for label in ("up", "down"):
            edges, _ = rising_edges(setup, f"step_{device['name']}_{label}", SETTLE, step_stop)
            responses.append(jitter_measure.deviations(edges, base, TOLERANCE))
        shift = (responses[0] - responses[1]) / (2 * STEP_AMPS)
        transfer, settled = jitter_measure.step_sensitivity(shift, base, STEP_AT, CK800_PERIOD,
                                                            frequency[slow_band])
        noise_frequency, density = spectra[device["name"]]
        slow_density += np.interp(frequency[slow_band], noise_frequency, density) * transfer ** 2
        figure(f"step_{device['name']}_ps_per_ua",
               f"first edge {settled[0] * 1e6:.4f}, last {settled[-1] * 1e6:.4f}")
    slow = math.sqrt(np.trapezoid(slow_density, frequency[slow_band]))
    signal_gain = np.exp(np.interp(math.log(4 * REFERENCE_HZ), np.log(frequency), np.log(gain)))
    model_slow = referred * gain / np.maximum(gain, signal_gain)
    model_slow = math.sqrt(np.trapezoid(model_slow[slow_band], frequency[slow_band])) / chain_slew
    figure("slow_edge_jitter_fs", f"{slow * 1e15:.0f}")
    figure("model_slow_edge_jitter_fs", f"{model_slow * 1e15:.0f}")
    figure("edge_jitter_fs", f"{math.hypot(slow, pooled['rms_s']) * 1e15:.0f} +- {pooled['error_s'] * 1e15:.0f}")
    figure("cpu_s", f"{sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, blocks.BlockError) as error:
        print(f"converter_jitter: {error}", file=sys.stderr)
        sys.exit(1)
