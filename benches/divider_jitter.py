#!/usr/bin/env python3
# ==============================================================================
# benches/divider_jitter.py    divider edge jitter from seeded noise and tones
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
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import converter_jitter  # noqa: E402
from ricq import blocks, jitter_measure, measure  # noqa: E402
from ricq.cp_measure import printed  # noqa: E402
from ricq.measure import MeasureError  # noqa: E402
from ricq.spice import CIRCUITS, Setup, SimulationError, corners, transient  # noqa: E402

PARENT = "ricq_divider"
PFD = "ricq_pfd"
SUPPLIES = {"vdd", "vss", "en", "vbn_cml", "0"}
# nets of the first two CML stages, which the rebuilt d2 replaces
UPSTREAM = {"in_p", "in_n", "d1_p", "d1_n"}
KIT_DEVICE = re.compile(r"sg13_(lv|hv)_[np]mos$|rppd$|rsil$|rhigh$")
NOISELESS = {"cap_cmim", "cap_rfcmim"}

INPUT_HZ = converter_jitter.INPUT_HZ
REFERENCE_HZ = converter_jitter.REFERENCE_HZ
FB_PERIOD = 1 / REFERENCE_HZ
SOURCE_OHMS = converter_jitter.SOURCE_OHMS
MAX_STEP = converter_jitter.MAX_STEP
NOISE_STEP = converter_jitter.NOISE_STEP
WHITE_HZ = converter_jitter.WHITE_HZ
HALF_REFERENCE = REFERENCE_HZ / 2
SLOW_BAND_HZ = (10e3, HALF_REFERENCE)
LOW_TONE_HZ = 10e6

# Runs
BIAS_SETTLE = 20e-9
WHITE_SETTLE = 10e-9
WHITE_RECORD = 0.3e-6
SEEDS = (11, 12)
TONE_SETTLE = 20e-9
TONE_RECORD = 1.8e-6
TONE_TOP_HZ = 99e6
TONE_FIRST_BIN = 3
# A sine carries the power of its device's noise in a decade around its offset,
# exact for a 1/f density. A clean run's fb edges scatter by 0.03 fs about
# their fit, far below the modulations that count.
TONE_GAIN = 1
SCALED_LIMIT = 0.05
# 1 + n(t) stays positive beyond six sigma
RELATIVE_LIMIT = 0.15
TOLERANCE = 0.1 / INPUT_HZ * 8
SWING = 0.1
CYCLE_POINTS = 20
# a node's middle can lie a little above the stage output's mid-rail
LATE = 30e-12


# ------------------------------------------------------------------------------
# d2 from the whole divider
# ------------------------------------------------------------------------------

def second_stage_series(setup):
    """Harmonics of one settled period of d2 in the model bench's divider deck."""
    setup.run(blocks.divider_deck(setup, INPUT_HZ, "chain"), "chain")
    wave = measure.load_wrdata(setup.folder / "chain.txt")
    period = converter_jitter.D2_PERIOD
    samples = converter_jitter.SAMPLES
    harmonics = converter_jitter.HARMONICS
    rises = measure.window(measure.crossings(wave["time"], wave["v(xdivider.d2_p)"] - wave["v(xdivider.d2_n)"], 0.0),
                           blocks.DIVIDER_SETTLE, blocks.DIVIDER_STOP - period)
    if len(rises) < 1:
        raise MeasureError("d2 does not toggle after the divider settles")
    grid = rises[-1] + np.arange(samples) * period / samples
    series = {}
    for side in ("p", "n"):
        values = np.interp(grid, wave["time"], wave[f"v(xdivider.d2_{side})"])
        spectrum = np.fft.rfft(values) / samples
        spectrum[1:] *= 2
        spectrum[harmonics + 1:] = 0
        rebuilt = np.fft.irfft(spectrum * samples / np.where(np.arange(spectrum.size) > 0, 2, 1), samples)
        misfit = float(np.max(np.abs(rebuilt - values)))
        if misfit > 0.02 * np.ptp(values):
            raise MeasureError(f"{harmonics} harmonics miss d2_{side} by {misfit * 1e3:.1f} mV")
        series[side] = (spectrum[:harmonics + 1], misfit)
    return series


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed, all lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("a netlist begins with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(text):
    """Name to (ports, parameter words, body lines) of every subcircuit."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {current} is not closed")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word],
                              [word for word in words[2:] if "=" in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][2].append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current} is not closed")
    return found


def instance(line, known):
    """Name, nodes, subcircuit and parameters of an X line that calls a subcircuit or kit device."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise MeasureError(f"unparsed instance: {line}")
    target = plain[-1]
    if target not in known and not KIT_DEVICE.match(target) and target not in NOISELESS:
        raise MeasureError(f"{words[0]} calls {target}, which is neither a subcircuit nor a kit device")
    return {"name": words[0], "nodes": plain[:-1], "target": target,
            "parameters": [word for word in words[1:] if "=" in word], "line": line}


def chain_instances(parent_text, known):
    """Instances of the divider from the third CML stage on, in their order."""
    cells = subcircuits(parent_text)
    if PARENT not in cells:
        raise MeasureError(f"no subcircuit {PARENT}")
    ports, _, body = cells[PARENT]
    stages = [instance(line, known) for line in body if line.startswith("x")]
    kept = [stage for stage in stages if not set(stage["nodes"]) & UPSTREAM]
    if not any(set(stage["nodes"]) & {"d2_p", "d2_n"} for stage in kept):
        raise MeasureError("no stage after the second CML stage takes d2")
    if "fb" not in {node for stage in kept for node in stage["nodes"]}:
        raise MeasureError("no stage drives fb")
    others = [node for node in ports if node not in SUPPLIES | UPSTREAM | {"fb"}]
    if others:
        raise MeasureError(f"{PARENT} has ports the bench does not know: {others}")
    return kept


def devices_of(stage, cells, path, mapping):
    """Every kit transistor and resistor under an instance, with global node names."""
    ports, _, body = cells[stage["target"]]
    if len(ports) != len(stage["nodes"]):
        raise MeasureError(f"{path} has {len(stage['nodes'])} nodes for {len(ports)} ports")
    local = dict(zip(ports, (mapping(node) for node in stage["nodes"])))

    def name(node):
        if node in ("0", "gnd"):
            return "0"
        return local.get(node, f"{path}.{node}")

    found = []
    for line in body:
        if line.startswith("r"):
            # a plain resistor is noisy as well
            words = line.split()
            inner = {"name": words[0], "nodes": words[1:3], "target": "resistor"}
        elif line.startswith("x"):
            inner = instance(line, cells)
        else:
            continue
        if inner["target"] in cells:
            found += devices_of(inner, cells, f"{path}.{inner['name']}", name)
            continue
        if inner["target"] in NOISELESS:
            continue
        nodes = inner["nodes"]
        if inner["target"].startswith("sg13"):
            if len(nodes) != 4:
                raise MeasureError(f"{path}.{inner['name']}: a transistor needs four nodes")
            positions = (0, 2)
        else:
            if len(nodes) < 2:
                raise MeasureError(f"{path}.{inner['name']}: a resistor needs two nodes")
            positions = (0, 1)
        pair = tuple(nodes[position] for position in positions)
        found.append({"path": f"{path}.{inner['name']}", "top": path.split(".")[0], "scope": path,
                      "name": inner["name"], "cell": stage["target"], "pair": pair, "positions": positions,
                      "nodes": [name(node) for node in nodes], "line": line,
                      "parameters": (cells[stage["target"]][1], stage["parameters"])})
    return found


def top_node(node):
    return "0" if node in ("vss", "0", "gnd") else node


# ------------------------------------------------------------------------------
# Chain deck with sources across every device
# ------------------------------------------------------------------------------

class Chain:
    def __init__(self, setup):
        self.setup = setup
        self.cells = subcircuits(setup.netlist.read_text())
        self.stages = chain_instances((CIRCUITS / f"{PARENT}.sp").read_text(), self.cells)
        self.pfd = {"name": "xpfd", "nodes": ["vdd", "0", "ref", "fb", "up", "up_b", "dn", "dn_b"],
                    "target": PFD, "parameters": [], "line": ""}
        if PFD not in self.cells:
            raise MeasureError(f"no subcircuit {PFD}")
        self.devices = []
        for stage in self.stages + [self.pfd]:
            self.devices += devices_of(stage, self.cells, stage["name"], top_node)
        if len({device["path"] for device in self.devices}) != len(self.devices):
            raise MeasureError("two devices share a path")
        self.outputs = self.stage_outputs()

    def stage_outputs(self):
        """Nets each stage hands to the next, the last stage's being fb."""
        outputs = {}
        for stage, following in zip(self.stages, self.stages[1:] + [self.pfd]):
            shared = [node for node in stage["nodes"] if node in following["nodes"] and node not in SUPPLIES]
            if not 1 <= len(shared) <= 2:
                raise MeasureError(f"{stage['name']} hands {shared} to {following['name']}")
            outputs[stage["name"]] = shared
        if outputs[self.stages[-1]["name"]] != ["fb"]:
            raise MeasureError("the last stage does not drive fb alone")
        return outputs

    def copies(self, waves, scaled=None):
        """A subcircuit copy for every instance, with current sources across its devices."""
        text = []
        for stage in self.stages + [self.pfd]:
            text.append(self.copy(stage, stage["name"], waves, scaled or {}))
        return "".join(text)

    def copy(self, stage, path, waves, scaled):
        ports, parameters, body = self.cells[stage["target"]]
        name = f"{stage['target']}__{path.replace('.', '_')}"
        nested, lines, sources = [], [], []
        for line in body:
            if line.startswith("x"):
                inner = instance(line, self.cells)
                if inner["target"] in self.cells:
                    inner_path = f"{path}.{inner['name']}"
                    nested.append(self.copy(inner, inner_path, waves, scaled))
                    line = re.sub(rf"\s{re.escape(inner['target'])}(\s|$)",
                                  f" {inner['target']}__{inner_path.replace('.', '_')}\\1", line, count=1)
            lines.append(line)
        for device in self.devices:
            if device["scope"] != path:
                continue
            first, second = device["pair"]
            for number, wave in enumerate(waves.get(device["path"], [])):
                sources.append(f"i{number}_{device['name']} {first} {second} dc 0 {wave}")
            if device["path"] in scaled:
                # drain current through a sense source, added again times e(t)
                sense = f"{first}_sense_{device['name']}"
                index = lines.index(device["line"])
                words = lines[index].split()
                words[1] = sense
                lines[index] = " ".join(words)
                sources.append(f"vsense_{device['name']} {first} {sense} dc 0")
                factor = scaled[device["path"]]
                if factor.startswith("trrandom("):
                    # A trrandom voltage source behind a B source stops ngspice at the first
                    # sample (timestep too small), so the samples drive 1 Ohm as a current.
                    sources.append(f"irelative_{device['name']} 0 relative_{device['name']} dc 0 {factor}")
                    sources.append(f"rrelative_{device['name']} relative_{device['name']} 0 1 noisy=0")
                    factor = f"v(relative_{device['name']})"
                sources.append(f"bscaled_{device['name']} {first} {second} "
                               f"i = i(vsense_{device['name']})*({factor})")
        return ("".join(nested) + f".subckt {name} {' '.join(ports)} {' '.join(parameters)}\n"
                + "\n".join(lines) + "\n" + "\n".join(sources) + f"\n.ends {name}\n")

    def deck(self, series, waves, stop, start, seed, name, vectors, scaled=None, max_step=MAX_STEP):
        lines = []
        for stage in self.stages:
            nodes = " ".join(top_node(node) for node in stage["nodes"])
            copy = f"{stage['target']}__{stage['name']}"
            lines.append(f"{stage['name']} {nodes} {copy} {' '.join(stage['parameters'])}".rstrip())
        tran = transient("1p", stop, max_step, vectors, name)
        if start > 0:
            tran = tran.replace(f".tran 1p {stop:.6e} 0 ", f".tran 1p {stop:.6e} {start:.6e} ", 1)
        if tran.count("\nrun\n") != 1:
            raise SimulationError("the transient's control block has no single run line")
        tran = tran.replace("\nrun\n", f"\nsetseed {seed}\nrun\n")
        return (f"* divider chain from the third CML stage, seed {seed}\n" + self.setup.includes()
                + self.copies(waves, scaled) + f"""
vdd vdd 0 {self.setup.vdd}
ven en 0 {self.setup.vdd}
xbias vdd 0 en ibias vbn_cml vvar vmid ricq_bias
xibload ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* d2 as the whole divider gives it, behind a source resistance
bd2_p d2_source_p 0 {converter_jitter.fourier_source(series["p"][0])}
bd2_n d2_source_n 0 {converter_jitter.fourier_source(series["n"][0])}
rd2_p d2_source_p d2_p {SOURCE_OHMS}
rd2_n d2_source_n d2_n {SOURCE_OHMS}

* stages from the third CML stage on, and the PFD
""" + "\n".join(lines) + f"""
vref ref 0 0
xpfd vdd 0 ref fb up up_b dn dn_b {PFD}__xpfd
""" + tran)

    def signal_vectors(self):
        nets = sorted({net for nets in self.outputs.values() for net in nets})
        return [f"v({net})" for net in nets]

    def signal(self, wave, stage):
        nets = self.outputs[stage]
        if len(nets) == 2:
            return wave[f"v({nets[0]})"] - wave[f"v({nets[1]})"], 0.0
        return wave[f"v({nets[0]})"], self.setup.vdd / 2


# ------------------------------------------------------------------------------
# Bias of every device at its stage's edge
# ------------------------------------------------------------------------------

def stage_instants(chain, wave):
    """Time and direction of each stage's output edge on the way to the last fb rise."""
    time = wave["time"]
    fb_edges = measure.crossings(time, wave["v(fb)"], chain.setup.vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges < time[-1] - 0.1 * FB_PERIOD]
    if len(fb_edges) < 1:
        raise MeasureError("fb does not rise in the bias run")
    instants = {"xpfd": (fb_edges[-1], "rise")}
    later = fb_edges[-1]
    for stage in reversed(chain.stages):
        signal, level = chain.signal(wave, stage["name"])
        candidates = []
        for direction in ("rise", "fall"):
            edges = measure.crossings(time, signal, level, direction)
            edges = edges[edges <= later]
            if len(edges):
                candidates.append((edges[-1], direction))
        if not candidates:
            raise MeasureError(f"{stage['name']} has no output edge before {later:g} s")
        instants[stage["name"]] = max(candidates)
        later = instants[stage["name"]][0]
    return instants


def device_instants(chain, wave, instants):
    """Instant at which each device's own node switches on the way to its stage's edge.

    A device is sized at the last crossing of the middle of its drain's swing
    (or its source's, if that swings more) within one fb period before its
    stage's output edge. A device whose terminals hardly move takes the
    stage's edge.
    """
    time = wave["time"]
    found = {}
    for device in chain.devices:
        stage_moment = instants[device["top"]][0]
        swings = []
        for node in (device["nodes"][index] for index in device["positions"]):
            if node == "0":
                continue
            values = wave[f"v({node})"]
            swings.append((float(np.ptp(values)), node))
        moment = stage_moment
        if swings and max(swings)[0] > SWING:
            _, node = max(swings)
            values = wave[f"v({node})"]
            middle = (np.max(values) + np.min(values)) / 2
            edges = np.concatenate([measure.crossings(time, values, middle, direction)
                                    for direction in ("rise", "fall")])
            edges = edges[(edges <= stage_moment + LATE) & (edges > stage_moment - FB_PERIOD)]
            if len(edges):
                moment = float(np.max(edges))
        found[device["path"]] = moment
    return found


def replica_lines(device, tag, voltages):
    """One device alone at fixed terminal voltages, its current read through a 1 Ohm CCVS."""
    lines, inner, terminals = [], [], []
    for position, node in enumerate(device["nodes"]):
        fixed = f"f_{tag}_{position}"
        lines.append(f"vfix_{tag}_{position} {fixed} 0 dc {voltages.get(node, 0.0):.6f}"
                     + (" ac 1" if position == 1 else ""))
        if position == 0:
            lines.append(f"vmeas_{tag} {fixed} m_{tag} dc 0")
            terminals.append(f"m_{tag}")
        else:
            terminals.append(fixed)
        inner.append(f"t{position}")
    words = device["line"].split()
    body = " ".join([words[0]] + inner + words[1 + len(device["nodes"]):])
    header, given = device["parameters"]
    lines.append(f".subckt replica_{tag} {' '.join(inner)} {' '.join(header)}\n{body}\n.ends replica_{tag}")
    lines.append(f"xr_{tag} {' '.join(terminals)} replica_{tag} {' '.join(given)}".rstrip())
    lines.append(f"hout_{tag} out_{tag} 0 vmeas_{tag} 1")
    return lines


def replica_noise(setup, entries, name):
    """Noise current density (A^2/Hz) over the sweep of every (tag, device, voltages) entry."""
    lines, commands = [], []
    for tag, device, voltages in entries:
        lines += replica_lines(device, tag, voltages)
        # each noise run adds a spectrum plot and a total plot
        commands.append(f"noise v(out_{tag}) vfix_{tag}_1 {blocks.NOISE_SWEEP}\n"
                        f"wrdata {name}_{tag}.txt noise{2 * len(commands) + 1}.onoise_spectrum")
    deck = ("* divider devices alone at their bias\n" + setup.includes() + "\n".join(lines)
            + "\n.control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(commands) + "\n.endc\n.end\n")
    setup.run(deck, name)
    spectra = {}
    for tag, device, _ in entries:
        wave = measure.load_wrdata(setup.folder / f"{name}_{tag}.txt")
        frequency, density = (wave[key] for key in list(wave)[:2])
        if np.any(density < 0) or not np.all(np.isfinite(density)):
            raise MeasureError(f"{device['path']}: no usable noise at its bias")
        spectra[tag] = (frequency, density ** 2)
    return spectra


def replica_currents(setup, entries, name):
    """Current of every (tag, device, voltages) entry at its operating point."""
    lines, prints = [], []
    for tag, device, voltages in entries:
        lines += replica_lines(device, tag, voltages)
        prints.append(f"print i(vmeas_{tag})")
    deck = ("* divider devices alone over the cycle\n" + setup.includes() + "\n".join(lines)
            + "\n.control\nop\n" + "\n".join(prints) + "\n.endc\n.end\n")
    log, _ = setup.run(deck, name)
    names = [f"i(vmeas_{tag})" for tag, _, _ in entries]
    values = printed(log, names)
    return {tag: values[f"i(vmeas_{tag})"] for tag, _, _ in entries}


def voltages_at(wave, device, moment):
    found = {}
    for node in device["nodes"]:
        if node == "0":
            continue
        key = f"v({node})"
        if key not in wave:
            raise MeasureError(f"the bias run did not save {key}")
        found[node] = float(np.interp(moment, wave["time"], wave[key]))
    return found


def is_transistor(device):
    return device["positions"] == (0, 2)


def device_noise(setup, chain, wave, moments, fb_edge):
    """Densities of every device at its switching instant, and of every transistor at its largest current.

    Returns the switching-instant spectra, the slow-noise spectra and the
    current each slow spectrum belongs to (None for a resistor, whose slow
    sine is a plain current).
    """
    entries = [(f"d{number}", device, voltages_at(wave, device, moments[device["path"]]))
               for number, device in enumerate(chain.devices)]
    switching = replica_noise(setup, entries, "noise_switching")
    switching_currents = replica_currents(setup, [entry for entry in entries if is_transistor(entry[1])],
                                          "switching_currents")
    grid = fb_edge - FB_PERIOD + np.arange(CYCLE_POINTS) * FB_PERIOD / CYCLE_POINTS
    cycle = [(f"d{number}_{point}", device, voltages_at(wave, device, moment))
             for number, device in enumerate(chain.devices) if is_transistor(device)
             for point, moment in enumerate(grid)]
    currents = replica_currents(setup, cycle, "cycle_currents")
    largest = []
    for number, device in enumerate(chain.devices):
        if not is_transistor(device):
            continue
        values = [abs(currents[f"d{number}_{point}"]) for point in range(CYCLE_POINTS)]
        point = int(np.argmax(values))
        largest.append((f"d{number}", device, voltages_at(wave, device, grid[point]), values[point]))
    slow_spectra = replica_noise(setup, [entry[:3] for entry in largest], "noise_largest")
    white, slow, reference, at_switching = {}, {}, {}, {}
    for number, device in enumerate(chain.devices):
        white[device["path"]] = switching[f"d{number}"]
        slow[device["path"]] = switching[f"d{number}"]
        reference[device["path"]] = None
        at_switching[device["path"]] = (abs(switching_currents[f"d{number}"]) if is_transistor(device) else None)
    for tag, device, _, current in largest:
        slow[device["path"]] = slow_spectra[tag]
        reference[device["path"]] = current
    return white, slow, reference, at_switching


def level_at(spectrum, frequency):
    grid, density = spectrum
    return float(np.exp(np.interp(math.log(frequency), np.log(grid), np.log(np.maximum(density, 1e-300)))))


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def tone_plan(chain, slow, reference, record):
    """Runs of devices, each device with a low and a high offset on odd bins of the record.

    Devices with the most noise in the slow band take the lowest offsets.
    Odd bins keep every second-order product of two tones off the tones.
    """
    slots = []
    bin_index = TONE_FIRST_BIN
    while bin_index / record <= TONE_TOP_HZ:
        slots.append(bin_index / record)
        bin_index += 2
    per_run = len(slots) // 2
    if per_run < 1:
        raise MeasureError("the record holds no two tones below the top offset")
    power = {path: jitter_measure.band_jitter(*spectrum, [1.0], [1.0], SLOW_BAND_HZ)
             for path, spectrum in slow.items()}
    ranked = sorted(chain.devices, key=lambda device: -power[device["path"]])
    count = math.ceil(len(ranked) / per_run)
    runs = [ranked[number::count] for number in range(count)]
    plan = []
    for devices in runs:
        entries = []
        for position, device in enumerate(devices):
            offsets = (slots[position], slots[position + len(devices)])
            amplitudes = tuple(TONE_GAIN * math.sqrt(2 * math.log(10) * offset
                                                     * level_at(slow[device["path"]], offset))
                               for offset in offsets)
            current = reference[device["path"]]
            # a transistor that carries almost no current (a closed switch, an off device) is
            # noisy as a plain conductance, and 1 + e(t) must never come near zero
            if current is not None and sum(amplitudes) > SCALED_LIMIT * current:
                current = None
            entries.append({"device": device, "offsets": offsets, "amplitudes": amplitudes, "current": current})
        plan.append(entries)
    return plan


def low_tone_cover(plan, record):
    """Devices whose low tone lies below LOW_TONE_HZ, and the record that would place every one there."""
    below = sum(entry["offsets"][0] < LOW_TONE_HZ for entries in plan for entry in entries)
    total = sum(len(entries) for entries in plan)
    per_run = max(len(entries) for entries in plan)
    # odd bins from TONE_FIRST_BIN, one low tone a device
    needed = (TONE_FIRST_BIN + 2 * (per_run - 1) + 1) / LOW_TONE_HZ
    return below, total, max(needed, record)


def tone_waves(entries):
    """Plain sine currents across resistors, and transistor currents scaled by sines.

    A transistor's slow noise follows its own current through the cycle
    and vanishes while it is off. A plain current would charge a floating
    TSPC node all the while, so each transistor's drain current is scaled
    by 1 + e(t) instead, e(t) being the sines over its largest current.
    """
    plain, scaled = {}, {}
    for entry in entries:
        path = entry["device"]["path"]
        if entry["current"] is None:
            plain[path] = [f"sin(0 {amplitude:.5e} {offset:.8e})"
                           for offset, amplitude in zip(entry["offsets"], entry["amplitudes"])]
        else:
            scaled[path] = "+".join(f"{amplitude / entry['current']:.5e}*sin({2 * math.pi * offset:.8e}*time)"
                                    for offset, amplitude in zip(entry["offsets"], entry["amplitudes"]))
    return plain, scaled


def white_waves(chain, white, switching, scale):
    """Held Gaussian samples across resistors, and transistor currents scaled by them.

    A held sample of variance s^2 over NOISE_STEP has a one-sided density
    2 s^2 NOISE_STEP. A transistor's noise follows its current, so a
    plain source would keep charging a floating TSPC node while the device
    is off. Its drain current is scaled by 1 + n(t) instead, n(t) carrying
    its density over its current at its switching instant. A transistor
    whose n(t) would exceed RELATIVE_LIMIT rms (an off device or a closed
    switch at that instant) gets a plain source.
    """
    plain, scaled = {}, {}
    for device in chain.devices:
        path = device["path"]
        if path not in white or path not in switching:
            raise MeasureError(f"{path} has no density or no current at its switching instant")
        if not math.isfinite(white[path]) or white[path] < 0:
            raise MeasureError(f"{path}: white density {white[path]} A^2/Hz")
        sigma = math.sqrt(white[path] / (2 * NOISE_STEP))
        current = switching[path]
        if current is not None and not (math.isfinite(current) and current >= 0):
            raise MeasureError(f"{path}: switching current {current} A")
        if current is not None and sigma <= RELATIVE_LIMIT * current:
            scaled[path] = f"trrandom(2 {NOISE_STEP:.3g} 0 {scale * sigma / current:.5e} 0)"
        else:
            plain[path] = [f"trrandom(2 {NOISE_STEP:.3g} 0 {scale * sigma:.5e} 0)"]
    return plain, scaled


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def stage_edges(chain, wave, instants, start, stop):
    """Edges of every stage output in the direction of its bias-run edge.

    Stages before the last are read from one fb period earlier, so that the
    first fb edge finds the edges that led to it.
    """
    edges = {}
    for stage in chain.stages:
        signal, level = chain.signal(wave, stage["name"])
        found = measure.crossings(wave["time"], signal, level, instants[stage["name"]][1])
        first = start if stage is chain.stages[-1] else start - FB_PERIOD
        edges[stage["name"]] = measure.window(found, first, stop)
    return edges


def causal(edges, chain, fb_edges):
    """For each fb edge, the last edge of every stage output at or before the next stage's."""
    chosen = {}
    later = np.asarray(fb_edges)
    for stage in reversed(chain.stages):
        own = edges[stage["name"]]
        if stage is chain.stages[-1]:
            chosen[stage["name"]] = later
            continue
        index = np.searchsorted(own, later, side="right") - 1
        if np.any(index < 0):
            raise MeasureError(f"{stage['name']} has no edge before the first fb edge")
        chosen[stage["name"]] = own[index]
        later = own[index]
    return chosen


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def simulate(folder, corner, deck, name):
    _, seconds = Setup(pathlib.Path(folder) / name, corner).run(deck, name)
    return seconds


def figure(name, value):
    print(f"{name:<44} = {value}")


def arguments():
    parser = argparse.ArgumentParser(description="divider edge jitter from seeded noise and sine currents")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS)
    parser.add_argument("--white-record", type=float, default=WHITE_RECORD, help="seconds of each noisy run")
    parser.add_argument("--tone-record", type=float, default=TONE_RECORD, help="seconds of each sine run")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--folder", help="run folder (default build/divider_jitter/CORNER)")
    return parser.parse_args()


def main():
    options = arguments()
    folder = pathlib.Path(options.folder or pathlib.Path(__file__).resolve().parent.parent
                          / "build" / "divider_jitter" / options.corner)
    setup = Setup(folder, options.corner)
    temperature = corners()[options.corner]["temp"]
    figure("corner", f"{options.corner} ({temperature} C, {setup.vdd} V), schematic")
    cpu = {}

    # d2 from the whole divider, and the chain after it
    series = second_stage_series(setup)
    figure("d2_fourier_misfit_mv", f"{max(misfit for _, misfit in series.values()) * 1e3:.2f}")
    chain = Chain(setup)
    figure("chain", " ".join(f"{stage['name']}:{stage['target']}" for stage in chain.stages) + f" xpfd:{PFD}")
    figure("chain_devices", len(chain.devices))

    # bias of every device at its stage's edge
    nodes = sorted({node for device in chain.devices for node in device["nodes"]} - {"0"})
    vectors = sorted(set([f"v({node})" for node in nodes] + chain.signal_vectors() + ["v(fb)"]))
    bias_stop = BIAS_SETTLE + 2 * FB_PERIOD
    _, cpu["bias"] = setup.run(chain.deck(series, {}, bias_stop, BIAS_SETTLE, 1, "bias", vectors), "bias")
    bias_wave = measure.load_wrdata(setup.folder / "bias.txt")
    instants = stage_instants(chain, bias_wave)
    for stage in chain.stages:
        moment, direction = instants[stage["name"]]
        figure(f"edge_{stage['name']}", f"{direction} at {(instants['xpfd'][0] - moment) * 1e12:.1f} ps before fb")
    moments = device_instants(chain, bias_wave, instants)
    white_spectra, slow_spectra, reference, at_switching = device_noise(setup, chain, bias_wave, moments,
                                                                       instants["xpfd"][0])
    white = {path: level_at(spectrum, WHITE_HZ) for path, spectrum in white_spectra.items()}

    # noiseless twin, seeded runs and sine runs, side by side
    white_stop = WHITE_SETTLE + options.white_record + FB_PERIOD
    tone_stop = TONE_SETTLE + options.tone_record + FB_PERIOD
    plan = tone_plan(chain, slow_spectra, reference, options.tone_record)
    offsets = [offset for entries in plan for entry in entries for offset in entry["offsets"]]
    below, total, needed = low_tone_cover(plan, options.tone_record)
    figure("tone_offsets_mhz", f"{min(offsets) / 1e6:.2f} to {max(offsets) / 1e6:.2f} in {len(plan)} runs "
           f"of {options.tone_record * 1e6:.2f} us, {below} of {total} devices with the low tone below "
           f"{LOW_TONE_HZ / 1e6:.0f} MHz")
    if below < total:
        print(f"The existing tones are kept. Only {below} of {total} devices have their low tone below "
              f"{LOW_TONE_HZ / 1e6:.0f} MHz, because placing every one there needs sine records of "
              f"{needed * 1e6:.1f} us instead of {options.tone_record * 1e6:.1f} us, which does not fit in "
              f"about 70 CPU minutes a corner.")
    edge_vectors = sorted(set(chain.signal_vectors() + ["v(fb)"]))
    decks = {}
    for number, entries in enumerate(plan):
        plain, scaled = tone_waves(entries)
        decks[f"tones{number + 1}"] = chain.deck(series, plain, tone_stop, TONE_SETTLE / 2, 1,
                                                 f"tones{number + 1}", edge_vectors, scaled)
    plain, scaled = white_waves(chain, white, at_switching, 0.0)
    decks["white_twin"] = chain.deck(series, plain, white_stop, WHITE_SETTLE / 2, options.seeds[0], "white_twin",
                                     edge_vectors, scaled)
    plain, white_scaled = white_waves(chain, white, at_switching, 1.0)
    figure("white_sources", f"{len(white_scaled)} scaled transistor currents, {len(plain)} plain currents")
    for seed in options.seeds:
        decks[f"white_seed{seed}"] = chain.deck(series, plain, white_stop, WHITE_SETTLE / 2, seed,
                                                f"white_seed{seed}", edge_vectors, white_scaled)
    # one worker process and one folder a run, so that each run's CPU is its own
    with concurrent.futures.ProcessPoolExecutor(max_workers=options.jobs) as pool:
        runs = {pool.submit(simulate, setup.folder, options.corner, deck, name): name for name, deck in decks.items()}
        for run in concurrent.futures.as_completed(runs):
            if run.exception() is not None:
                pool.shutdown(wait=False, cancel_futures=True)
                raise run.exception()
            cpu[runs[run]] = run.result()

    # white part against the twin
    window = (WHITE_SETTLE, white_stop - FB_PERIOD / 2)
    twin = measure.load_wrdata(setup.folder / "white_twin" / "white_twin.txt")
    twin_edges = stage_edges(chain, twin, instants, *window)
    twin_fb = twin_edges[chain.stages[-1]["name"]]
    if abs(np.mean(np.diff(twin_fb)) - FB_PERIOD) > 1e-3 * FB_PERIOD:
        raise MeasureError(f"fb runs at a period of {np.mean(np.diff(twin_fb)) * 1e12:.2f} ps")
    twin_causal = causal(twin_edges, chain, twin_fb)
    shifts = {stage["name"]: [] for stage in chain.stages}
    every = {stage["name"]: [] for stage in chain.stages}
    for seed in options.seeds:
        noisy = measure.load_wrdata(setup.folder / f"white_seed{seed}" / f"white_seed{seed}.txt")
        noisy_edges = stage_edges(chain, noisy, instants, *window)
        noisy_causal = causal(noisy_edges, chain, noisy_edges[chain.stages[-1]["name"]])
        for stage in chain.stages:
            name = stage["name"]
            shift = jitter_measure.deviations(noisy_causal[name], twin_causal[name], TOLERANCE)
            shifts[name].append(shift - np.mean(shift))
            whole = jitter_measure.deviations(noisy_edges[name], twin_edges[name], TOLERANCE)
            every[name].append(whole - np.mean(whole))
        found = jitter_measure.rms_jitter(shifts[chain.stages[-1]["name"]][-1])
        figure(f"white_fb_fs[seed {seed}]", f"{found['rms_s'] * 1e15:.1f} +- {found['error_s'] * 1e15:.1f}"
               f" ({found['count']} edges, lag-one correlation {found['correlation']:.2f})")

    print("white jitter at each stage output, all its edges of that direction, seeds pooled")
    for stage in chain.stages:
        found = jitter_measure.rms_jitter(np.concatenate(every[stage["name"]]))
        net = "_".join(chain.outputs[stage["name"]])
        figure(f"white_at_{net}_fs", f"{found['rms_s'] * 1e15:.1f} +- {found['error_s'] * 1e15:.1f}"
               f" ({found['count']} edges)")
    print("white jitter added by each stage, on the edges that lead to fb (PFD load inside the last stage)")
    before = None
    for stage in chain.stages:
        current = np.concatenate(shifts[stage["name"]])
        added = current if before is None else current - before
        found = jitter_measure.rms_jitter(added)
        figure(f"white_added_{stage['name']}_fs", f"{found['rms_s'] * 1e15:.1f} +- {found['error_s'] * 1e15:.1f}")
        before = current
    raw = jitter_measure.rms_jitter(np.concatenate(shifts[chain.stages[-1]["name"]]))

    # slow part from the sine runs
    transfers = {}
    for number, entries in enumerate(plan):
        wave = measure.load_wrdata(setup.folder / f"tones{number + 1}" / f"tones{number + 1}.txt")
        fb = measure.window(measure.crossings(wave["time"], wave["v(fb)"], setup.vdd / 2, "rise"),
                            TONE_SETTLE, tone_stop)
        count = round(options.tone_record / FB_PERIOD)
        if len(fb) < count:
            raise MeasureError(f"tones{number + 1}: {len(fb)} fb edges where {count} were expected")
        fb = fb[:count]
        offsets = [offset for entry in entries for offset in entry["offsets"]]
        found = jitter_measure.phase_modulation(fb, offsets)
        amplitudes = found["amplitudes_s"].reshape(-1, 2)
        figure(f"tones{number + 1}_fit_residual_fs", f"{found['residual_s'] * 1e15:.2f} "
               f"({found['count']} fb edges, {len(offsets)} tones, largest modulation "
               f"{np.max(np.abs(found['amplitudes_s'])) * 1e12:.3f} ps)")
        for entry, modulation in zip(entries, amplitudes):
            transfers[entry["device"]["path"]] = (entry, np.abs(modulation) / np.array(entry["amplitudes"]),
                                                  found["residual_s"] * math.sqrt(2 / found["count"])
                                                  / np.array(entry["amplitudes"]))

    print("slow jitter by device, 10 kHz to half the reference (transfer at the low and high offset)")
    slow_square = {stage["name"]: 0.0 for stage in chain.stages + [chain.pfd]}
    below_half = 0.0
    for device in chain.devices:
        entry, magnitude, floor = transfers[device["path"]]
        frequency, density = slow_spectra[device["path"]]
        part = jitter_measure.band_jitter(frequency, density, entry["offsets"], magnitude, SLOW_BAND_HZ)
        slow_square[device["top"]] += part ** 2
        # white floor of the noisy runs below half the reference, per unit current or relative
        level = white[device["path"]]
        if device["path"] in white_scaled and entry["current"] is not None:
            level *= (entry["current"] / at_switching[device["path"]]) ** 2
        flat = np.full_like(frequency, level)
        below_half += jitter_measure.band_jitter(frequency, flat, entry["offsets"], magnitude,
                                                 (frequency[0], HALF_REFERENCE)) ** 2
        kind = "current" if entry["current"] is None else f"scaled, {entry['current'] * 1e6:.1f} uA"
        figure(f"slow_{device['path']}_fs",
               f"{part * 1e15:.2f} ({magnitude[0] * 1e6:.4f} ps/uA at {entry['offsets'][0] / 1e6:.2f} MHz, "
               f"{magnitude[1] * 1e6:.4f} at {entry['offsets'][1] / 1e6:.2f} MHz, floor {floor[0] * 1e6:.4f}, {kind})")

    print("figures")
    for stage in chain.stages + [chain.pfd]:
        figure(f"divider_slow_{stage['name']}_fs", f"{math.sqrt(slow_square[stage['name']]) * 1e15:.1f}")
    slow = math.sqrt(sum(slow_square.values()))
    below_half = math.sqrt(below_half)
    if below_half >= raw["rms_s"]:
        raise MeasureError("the white runs hold less jitter than their own slow share")
    white_part = math.sqrt(raw["rms_s"] ** 2 - below_half ** 2)
    figure("white_run_fb_fs", f"{raw['rms_s'] * 1e15:.1f} +- {raw['error_s'] * 1e15:.1f} ({raw['count']} edges, "
           f"seeds {' '.join(str(seed) for seed in options.seeds)})")
    figure("white_run_below_half_reference_fs", f"{below_half * 1e15:.1f}")
    figure("divider_white_fs", f"{white_part * 1e15:.1f}")
    figure("divider_white_error_fs", f"{raw['error_s'] * raw['rms_s'] / white_part * 1e15:.1f}")
    figure("divider_slow_fs", f"{slow * 1e15:.1f}")
    figure("divider_fs", f"{math.hypot(white_part, slow) * 1e15:.1f}")
    for name, seconds in cpu.items():
        figure(f"cpu_s[{name}]", f"{seconds:.1f}")
    figure("cpu_s", f"{sum(cpu.values()):.1f}")
    if below < total:
        tone_cpu = sum(seconds for name, seconds in cpu.items() if name.startswith("tones"))
        figure("cpu_s_more_for_every_low_tone_below_10_mhz", f"{tone_cpu * (needed / options.tone_record - 1):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, blocks.BlockError) as error:
        print(f"divider_jitter: {error}", file=sys.stderr)
        sys.exit(1)
