# ==============================================================================
# ricq/divider_noise.py    divider edge noise from every stage
# ==============================================================================

import math
import re

import numpy as np

from ricq import measure
from ricq.measure import MeasureError

NOISY_MODELS = re.compile(r"sg13_lv_[np]mos$|rppd$")

# Ports by the cell interface: the input edge of each stage and the output it drives
STAGE_PORTS = {
    "ricq_div2_cml": (("ck_p", "ck_n"), ("q_p", "q_n")),
    "ricq_cml2cmos": (("in_p", "in_n"), ("out",)),
    "ricq_div2_tspc": (("ck",), ("q",)),
    "ricq_pfd": (("fb",), ("dn",)),
}
SUPPLY_PORTS = ("vdd", "vss", "en")
STAGE_LABELS = {"ricq_div2_cml": "cml", "ricq_cml2cmos": "conv", "ricq_div2_tspc": "tspc", "ricq_pfd": "pfd"}
PFD_INSTANCE = "xpfd vdd 0 ref fb up up_b dn dn_b ricq_pfd"


class DividerNoiseError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subcircuit(text, name):
    """Ports, parameters and body of one subcircuit, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise DividerNoiseError(f"no subcircuit {name}")
    words = match.group(1).split()
    ports = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    return ports, parameters, match.group(2)


def devices(body):
    """Every transistor and resistor: name, terminals and the pair its noise current flows between."""
    found = []
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[1:] if NOISY_MODELS.match(word)), None)
        if model is None:
            continue
        nodes = words[1:words.index(model)]
        pair = (nodes[0], nodes[1]) if model == "rppd" else (nodes[0], nodes[2])
        found.append({"name": words[0], "model": model, "nodes": nodes, "pair": pair, "words": words,
                      "gate": None if model == "rppd" else nodes[1]})
    if not found:
        raise DividerNoiseError("the subcircuit holds no transistor or resistor")
    return found


def instances(body):
    """Subcircuit instances of a parent: name, nodes, cell and parameters."""
    found = []
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        parameters = [word for word in words[1:] if "=" in word]
        plain = [word for word in words[1:] if "=" not in word]
        found.append({"name": words[0], "nodes": plain[:-1], "cell": plain[-1], "parameters": parameters})
    return found


def gate_path(found, ports, source, target, supplies):
    """Devices of the gates on the shortest gate-to-drain path from port source to port target.

    Each net on the path past the source is taken with every device whose
    channel reaches it through other internal nets, which is the gate that
    drives it.
    """
    start, goal = ports[source], ports[target]
    previous = {start: None}
    frontier = [start]
    while frontier and goal not in previous:
        following = []
        for net in frontier:
            for device in found:
                if device["gate"] != net:
                    continue
                for out in device["pair"]:
                    if out not in supplies and out not in previous:
                        previous[out] = net
                        following.append(out)
        frontier = following
    if goal not in previous:
        raise DividerNoiseError(f"no gate path from {source} to {target}")
    path, net = [], goal
    while net != start:
        path.append(net)
        net = previous[net]
    chosen, nets = [], list(path)
    while nets:
        net = nets.pop()
        for device in found:
            if net in device["pair"] and device not in chosen:
                chosen.append(device)
                nets += [other for other in device["pair"] if other not in supplies and other not in path
                         and other != start and other not in nets]
    return [device for device in found if device in chosen]


def stages(divider_text, cells_text):
    """Every stage from the oscillator to the PFD, in order, with its devices.

    The divider's stages come from its parent subcircuit and the PFD closes
    the chain at its fb input. Node names are those of the parent's body,
    with its ports renamed to the deck's (vss becomes 0).
    """
    parent_ports, _, parent_body = subcircuit(divider_text, "ricq_divider")
    rename = {port: ("0" if port == "vss" else port) for port in parent_ports}
    chain = []
    for instance in instances(parent_body) + instances(PFD_INSTANCE):
        if instance["cell"] not in STAGE_PORTS:
            raise DividerNoiseError(f"{instance['name']}: no edge ports known for {instance['cell']}")
        ports, parameters, body = subcircuit(cells_text, instance["cell"])
        if len(ports) != len(instance["nodes"]):
            raise DividerNoiseError(f"{instance['name']} has {len(instance['nodes'])} nodes, "
                                    f"{instance['cell']} {len(ports)} ports")
        binding = dict(zip(ports, (rename.get(node, node) for node in instance["nodes"])))
        supplies = {port for port in ports if port in SUPPLY_PORTS}
        inputs, outputs = STAGE_PORTS[instance["cell"]]
        values = dict(word.split("=", 1) for word in parameters + instance["parameters"])
        listed = [dict(device, words=bound_words(device["words"], values)) for device in devices(body)]
        if instance["cell"] == "ricq_pfd":
            local = {port: port for port in ports}
            listed = gate_path(listed, local, inputs[0], outputs[0], supplies)
        kind = STAGE_LABELS[instance["cell"]]
        label = kind if kind in ("conv", "pfd") else f"{kind}{sum(stage['kind'] == kind for stage in chain) + 1}"
        chain.append({"name": instance["name"].lower().removeprefix("x"), "instance": instance["name"],
                      "kind": kind, "label": label,
                      "cell": instance["cell"], "ports": ports, "parameters": parameters, "body": body,
                      "binding": binding, "instance_parameters": instance["parameters"], "supplies": supplies,
                      "inputs": [binding[port] for port in inputs], "outputs": [binding[port] for port in outputs],
                      "devices": listed})
    return chain


def bound_words(words, values):
    """Device words with the subcircuit's parameters replaced by the instance's values."""
    bound = []
    for word in words:
        for key, value in values.items():
            word = re.sub(rf"(?<=[{{*/+\-( ]){re.escape(key)}(?=[}}*/+\-) ])", f"({value})", word)
        bound.append(word)
    return bound


def step_nets(chain):
    """Every net that a device's noise current reaches, once, in the stage that first holds it.

    A current between two nets is a current into one less a current into
    the other, so a step into each net gives every device's transfer. A
    supply counts as ground.
    """
    nets, seen = [], set()
    for stage in chain:
        for device in stage["devices"]:
            for net in device["pair"]:
                if net in stage["supplies"]:
                    continue
                top = deck_net(stage, net)
                if top not in seen:
                    seen.add(top)
                    nets.append({"stage": stage["name"], "net": net, "name": top,
                                 "hold_periods": hold_periods(stage)})
    return nets


def deck_net(stage, net):
    """Name of a stage's net in the deck: its binding for a port, its hierarchical name otherwise."""
    if net in stage["binding"]:
        return stage["binding"][net]
    return f"{stage['instance'].lower()}.{net}"


def hold_periods(stage):
    """fb periods a step is held: three where resistors or capacitors set a bias, two otherwise."""
    biased = re.search(r"\b(rppd|cap_cmim)\b", stage["body"]) is not None
    return LONG_HOLD if biased else SHORT_HOLD


# ------------------------------------------------------------------------------
# Step run
# ------------------------------------------------------------------------------

LONG_HOLD = 4
SHORT_HOLD = 2


def step_plan(nets, first, period):
    """Start and end of each net's step, one after another."""
    starts, ends, moment = [], [], first
    for net in nets:
        if net["hold_periods"] < 2:
            raise DividerNoiseError("a step needs at least two fb edges")
        starts.append(moment)
        moment += net["hold_periods"] * period
        ends.append(moment)
    return starts, ends


def stepped_subcircuit(stage, steps, amps):
    """The stage's cell as a new subcircuit with a current step into each of its nets in steps."""
    ground = next((port for port in stage["ports"] if port == "vss"), None)
    if ground is None:
        raise DividerNoiseError(f"{stage['cell']} has no vss port")
    lines = []
    for net, start, end in steps:
        tag = re.sub(r"\W", "_", net)
        lines.append(f"istep_{tag} {ground} {net} pwl(0 0 {start:.6e} 0 {start + 1e-12:.6e} {amps:.3e} "
                     f"{end:.6e} {amps:.3e} {end + 1e-12:.6e} 0)")
    name = f"{stage['cell']}_{stage['name']}"
    header = " ".join(stage["ports"] + stage["parameters"])
    return name, (f".subckt {name} {header}\n{stage['body'].strip()}\n\n* steps\n" + "\n".join(lines)
                  + f"\n.ends {name}\n")


def step_deck_body(chain, nets, starts, ends, amps):
    """Stepped copies of every stage and their instances, ports bound as in the divider."""
    subcircuits, placed = [], []
    for stage in chain:
        own = [(net["net"], start, end) for net, start, end in zip(nets, starts, ends) if net["stage"] == stage["name"]]
        name, text = stepped_subcircuit(stage, own, amps)
        subcircuits.append(text)
        nodes = " ".join(stage["binding"][port] for port in stage["ports"])
        placed.append(f"{stage['instance']} {nodes} {name} {' '.join(stage['instance_parameters'])}".rstrip())
    return "\n".join(subcircuits), "\n".join(placed)


def internal_vectors(stage):
    """Saved vectors of every net of a stage, internal ones by their hierarchical name."""
    vectors = {}
    for net in sorted(all_nets(stage["body"])):
        bound = deck_net(stage, net)
        vectors[net] = None if bound == "0" else f"v({bound})"
    return vectors


def stage_signal(wave, stage, outputs=True):
    nets = stage["outputs"] if outputs else stage["inputs"]
    if len(nets) == 2:
        return wave[f"v({nets[0]})"] - wave[f"v({nets[1]})"], 0.0
    return wave[f"v({nets[0]})"], None


# ------------------------------------------------------------------------------
# Sensitivities from the step run
# ------------------------------------------------------------------------------

def baseline(edges, period, windows):
    """Straight fit of the clean edges in the windows; returns the fit and its worst residual."""
    edges = np.asarray(edges, dtype=float)
    chosen = np.concatenate([edges[(edges >= start) & (edges < stop)] for start, stop in windows])
    if chosen.size < 4:
        raise DividerNoiseError(f"{chosen.size} clean edges, four needed for the baseline")
    count = np.round((chosen - chosen[0]) / period)
    fit = np.polyfit(count, chosen, 1)
    if abs(fit[0] / period - 1) > 1e-4:
        raise DividerNoiseError(f"the clean edges come every {fit[0] * 1e12:.2f} ps, not {period * 1e12:.2f} ps")
    residual = chosen - np.polyval(fit, count)
    return (lambda moments: np.polyval(fit, np.round((np.asarray(moments) - chosen[0]) / period))), float(
        np.max(np.abs(residual)))


def segment_shifts(edges, reference, starts, ends, period):
    """Edge shifts against the baseline within each hold, one list per step."""
    edges = np.asarray(edges, dtype=float)
    rows = []
    for start, end in zip(starts, ends):
        inside = edges[(edges > start) & (edges <= end)]
        count = int(round((end - start) / period))
        if inside.size != count:
            raise DividerNoiseError(f"{inside.size} edges in the hold from {start:g} s, {count} expected")
        rows.append(inside - reference(inside))
    return rows


def responses(shifts, amps, relative, floors):
    """Unit step responses of each step at its edges.

    Each step switches its own net on while the net before switches off, so
    the part of the previous hold that was still moving at the same edge is
    added back. The previous hold's shifts are taken as measured, because a
    chain of corrected responses would carry every edge's error on to all
    later steps. The last two edges of every hold must agree within
    relative of the last or within that step's floor (seconds), else the
    hold was too short.
    """
    floors = np.broadcast_to(np.asarray(floors, dtype=float), (len(shifts),))
    if not shifts or not amps > 0:
        raise DividerNoiseError("no step shifts, or a step of no current")
    units, previous = [], None
    for number, row in enumerate(shifts):
        row = np.asarray(row, dtype=float)
        if row.ndim != 1 or row.size < 2 or not np.all(np.isfinite(row)):
            raise DividerNoiseError(f"step {number}: two finite edge shifts or more are needed")
        moving = np.zeros(row.size)
        if previous is not None:
            tail = previous - previous[-1]
            moving[:min(tail.size, row.size)] = tail[:row.size]
        previous = row
        row = row + moving
        if abs(row[-1] - row[-2]) > max(relative * abs(row[-1]), floors[number]):
            raise DividerNoiseError(f"step {number}: the edges still move by {abs(row[-1] - row[-2]) * 1e15:.1f} fs "
                                    "at the end of its hold")
        units.append(row / amps)
    return units


def transfer(unit, frequencies, period):
    """Complex edge transfer from a slow current, from the sampled unit step response.

    The first edge after the step carries the whole response up to it, the
    later ones its increments, and their transform gives the transfer at
    each frequency up to half the edge rate.
    """
    unit = np.asarray(unit, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(frequencies < 0) or np.any(frequencies > 0.5 / period * (1 + 1e-9)):
        raise DividerNoiseError("frequencies must lie between 0 and half the edge rate")
    increments = np.diff(np.concatenate(([0.0], unit)))
    index = np.arange(unit.size)
    return np.exp(-2j * math.pi * np.outer(frequencies, index) * period) @ increments


def device_transfers(chain, nets, transfers):
    """Magnitude of each device's transfer, from the transfers of the nets its current flows between."""
    found = {}
    for stage in chain:
        for device in stage["devices"]:
            parts = []
            for net in device["pair"]:
                if net in stage["supplies"]:
                    parts.append(0.0)
                    continue
                top = deck_net(stage, net)
                if top not in transfers:
                    raise DividerNoiseError(f"{stage['name']}.{device['name']}: no step into {top}")
                parts.append(transfers[top])
            found[f"{stage['name']}.{device['name']}"] = np.abs(parts[1] - parts[0])
    return found


def net_noise(chain, nets, device_noise, noise_hz, top_hz):
    """RMS slow noise current (A) of the devices on each stepped net, from the sweep's start to top_hz."""
    band = noise_hz <= top_hz
    power = {net["name"]: 0.0 for net in nets}
    for stage in chain:
        for device in stage["devices"]:
            density = device_noise[f"{stage['name']}.{device['name']}"]
            for net in device["pair"]:
                if net not in stage["supplies"]:
                    power[deck_net(stage, net)] += float(np.trapezoid(density[band], noise_hz[band]))
    if any(value <= 0 for value in power.values()):
        raise DividerNoiseError("a stepped net carries no device noise")
    return {name: math.sqrt(value) for name, value in power.items()}


def cycle_density(rows):
    """Slow density of a device whose bias moves over the cycle: the squared mean of its root densities."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or np.any(rows < 0) or not np.all(np.isfinite(rows)):
        raise DividerNoiseError("device densities must be non-negative, one row a phase")
    return np.mean(np.sqrt(rows), axis=0) ** 2


# ------------------------------------------------------------------------------
# Device noise and frozen stage noise
# ------------------------------------------------------------------------------

def replica_deck(includes, entries, name, sweep):
    """Each device alone at its operating voltages, its noise current read through a 1 Ohm CCVS."""
    lines, commands = [], []
    for tag, device, volts in entries:
        terminals = []
        for position, node in enumerate(device["nodes"]):
            fixed = f"f_{tag}_{position}"
            lines.append(f"vfix_{tag}_{position} {fixed} 0 dc {volts[node]:.6f}" + (" ac 1" if position == 1 else ""))
            if position == 0:
                lines.append(f"vmeas_{tag} {fixed} m_{tag} dc 0")
                terminals.append(f"m_{tag}")
            else:
                terminals.append(fixed)
        words = device["words"]
        lines.append(f"xr_{tag} {' '.join(terminals)} {' '.join(words[words.index(device['model']):])}")
        lines.append(f"hout_{tag} out_{tag} 0 vmeas_{tag} 1")
        # each noise run adds a spectrum plot and a total plot
        commands.append(f"noise v(out_{tag}) vfix_{tag}_1 {sweep}\n"
                        f"wrdata {name}_{tag}.txt noise{2 * len(commands) + 1}.onoise_spectrum")
    return ("* divider devices alone at their operating points\n" + includes + "\n".join(lines)
            + "\n.control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(commands) + "\n.endc\n.end\n")


def all_nets(body):
    """Every net that an element of the body touches."""
    nets = set()
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            nets.update(plain[:-1])
        elif kind in "crl":
            nets.update(words[1:3])
    return nets


def frozen_deck(includes, stage, voltages, name, sweep):
    """The stage flattened and frozen as its input crosses.

    Its ports are held by sources and every other net, outputs included,
    through 1 H, which fixes the bias of the crossing and leaves the nets
    free at the edge's frequencies. A differential input is driven
    differentially for the gain, and the noise is read at the output.
    """
    inputs, outputs = STAGE_PORTS[stage["cell"]]
    values = dict(word.split("=", 1) for word in stage["parameters"] + stage["instance_parameters"])
    lines = [f".param {key}={value}" for key, value in values.items()]
    drive = {inputs[0]: " ac 1"} if len(inputs) == 1 else {inputs[0]: " ac 0.5", inputs[1]: " ac 0.5 180"}
    for port in stage["ports"]:
        if port in outputs or port not in voltages:
            continue
        if port == "vss":
            lines.append("vport_vss vss 0 dc 0")
        else:
            lines.append(f"vport_{port} {port} 0 dc {voltages[port]:.6f}" + drive.get(port, ""))
    for net in sorted(all_nets(stage["body"]) - set(stage["ports"]) | set(outputs)):
        lines.append(f"vhold_{net} hold_{net} 0 dc {voltages[net]:.6f}")
        lines.append(f"lhold_{net} hold_{net} {net} 1")
    output = f"v({outputs[0]}, {outputs[1]})" if len(outputs) == 2 else f"v({outputs[0]})"
    gain = f"v({outputs[0]})-v({outputs[1]})" if len(outputs) == 2 else f"v({outputs[0]})"
    return (f"* {stage['name']} frozen as its input crosses\n" + includes + "\n".join(lines) + "\n"
            + stage["body"].strip() + "\n"
            + f".control\nset wr_singlescale\nset wr_vecnames\nac {sweep}\nlet gain = mag({gain})\n"
            + f"wrdata {name}_gain.txt gain\n"
            + f"noise {output} vport_{inputs[0]} {sweep}\n"
            + f"wrdata {name}.txt noise1.onoise_spectrum\n.endc\n.end\n")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Edge of each cell's input that moves its output, as in the divider delays
TRIGGER = {"ricq_div2_cml": "fall", "ricq_cml2cmos": "rise", "ricq_div2_tspc": "rise", "ricq_pfd": "rise"}
MAX_STEP = 3.1e-12
REFERENCE_RAMP = 40e-12
SETTLE = 25e-9
CLEAN_STOP = 36.5e-9
CLEAN_PERIODS = 3
STEP_AMPS = 1e-6
PHASES = 8
# A hold has settled when its last two edges agree within 2 % of the shift,
# or when what still moves, times the slow noise current of the devices on
# that net, is at most 5 fs of edge jitter. The clock and bias nets of the
# second CML stage carry tails of tens of nanoseconds through the
# converter's self-bias, and their noise is a few pA/rtHz, so they end on
# the second rule.
SETTLE_RELATIVE = 0.02
SETTLE_JITTER = 5e-15
STEP_AFTER_EDGE = 0.1

# Crossing at which each cell's white noise is read. A CML stage is frozen
# as its clock crosses and its noise referred to the clock. The converter
# is read at its own self-biased trip point, the model bench's converter
# run. The TSPC stages and the PFD have no static trip point and their
# output is far from the input's crossing when it moves, so their output
# noise is read as the output crosses, which over-states it where the
# output's own time constant is longer than its edge. A frozen TSPC stage
# also closes its loop of three gates, which peaks at 2 to 3 GHz.
WHITE_MOMENT = {"ricq_div2_cml": "input", "ricq_cml2cmos": None, "ricq_div2_tspc": "output", "ricq_pfd": "output"}


def chain_deck(setup, chain, frequency, delay, period, stop, vectors, name, nets=(), starts=(),
               ends=(), amps=0.0):
    from ricq import blocks
    from ricq.spice import transient

    subcircuits, placed = step_deck_body(chain, list(nets), list(starts), list(ends), amps)
    high = period / 2 - REFERENCE_RAMP
    return (f"* divider stages from {frequency / 1e9:.4f} GHz to the PFD\n" + setup.includes() + subcircuits
            + "\n" + blocks.divider_input(setup, frequency) + placed + "\n"
            + f"vref ref 0 pulse(0 {setup.vdd} {delay:.6e} {REFERENCE_RAMP:.3g} {REFERENCE_RAMP:.3g} "
            f"{high:.6g} {period:.6g})\n"
            + transient("1p", stop, f"{MAX_STEP:.4g}", vectors, name))


def reference_delay(fb_edges, period):
    """Delay of a reference pulse train whose edges cross mid-rail with the fb edges."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise DividerNoiseError("fewer than two fb edges to align the reference with")
    return float((fb_edges[-1] - REFERENCE_RAMP / 2) % period)


def crossing_state(wave, stage, vectors, vdd, start):
    """Net voltages and slews as the output crosses for the last settled time and as the input
    crossed before it, and the net voltages at PHASES points of the output's last cycle."""
    time = wave["time"]
    output, level = stage_signal(wave, stage)
    level = vdd / 2 if level is None else level
    found = measure.window(measure.crossings(time, output, level, stage["next_trigger"]), start, time[-1])
    if found.size < 2:
        raise DividerNoiseError(f"{stage['name']}: fewer than two output edges after {start:g} s")
    signal, input_level = stage_signal(wave, stage, outputs=False)
    input_level = vdd / 2 if input_level is None else input_level
    triggers = measure.crossings(time, signal, input_level, TRIGGER[stage["cell"]])
    triggers = triggers[triggers < found[-1]]
    if triggers.size == 0:
        raise DividerNoiseError(f"{stage['name']}: no input edge before its output edge")

    def state(at):
        return {net: (0.0 if vector is None else float(np.interp(at, time, wave[vector])))
                for net, vector in vectors.items()}

    def slew(values, at):
        return abs(float(np.interp(at, time, np.gradient(values, time))))

    phases = found[-2] + (found[-1] - found[-2]) * np.arange(PHASES) / PHASES
    return {"input": (state(triggers[-1]), slew(signal, triggers[-1])),
            "output": (state(found[-1]), slew(output, found[-1])),
            "cycle": [state(at) for at in phases]}


def spectrum(path):
    wave = measure.load_wrdata(path)
    names = list(wave)
    if len(names) != 2:
        raise DividerNoiseError(f"{path}: {len(names)} columns, frequency and one value expected")
    frequencies, values = wave[names[0]], wave[names[1]]
    if np.any(frequencies <= 0) or np.any(values < 0) or not np.all(np.isfinite(values)):
        raise DividerNoiseError(f"{path}: frequencies or values are not positive")
    return frequencies, values


def measure_stages(setup, run, fb_edges, frequency, reference_hz, sweep, amps=STEP_AMPS):
    """White noise, device noise and step responses of every stage.

    run(deck, name, step) runs a deck and books its CPU under step.
    """
    from ricq.spice import CIRCUITS

    chain = stages((CIRCUITS / "ricq_divider.sp").read_text(), setup.netlist.read_text())
    for stage, following in zip(chain, chain[1:] + [None]):
        stage["next_trigger"] = "rise" if following is None else TRIGGER[following["cell"]]
    period = 1.0 / reference_hz
    delay = reference_delay(fb_edges, period)
    vdd = setup.vdd

    # clean run with every net saved
    vectors = {stage["name"]: internal_vectors(stage) for stage in chain}
    saved = sorted({vector for table in vectors.values() for vector in table.values() if vector}
                   | {"v(fb)", "v(dn)"})
    run(chain_deck(setup, chain, frequency, delay, period, CLEAN_STOP, saved, "stages_clean"), "stages_clean",
        "divider_noise")
    wave = measure.load_wrdata(setup.folder / "stages_clean.txt")
    states = {stage["name"]: crossing_state(wave, stage, vectors[stage["name"]], vdd, SETTLE) for stage in chain}

    # each stage frozen at the crossing its white noise is read at
    white = {}
    for stage in chain:
        moment = WHITE_MOMENT[stage["cell"]]
        if moment is None:
            continue
        voltages, slew = states[stage["name"]][moment]
        name = f"frozen_{stage['name']}"
        run(frozen_deck(setup.includes(), stage, voltages, name, sweep), name, "divider_noise")
        frequencies, output = spectrum(setup.folder / f"{name}.txt")
        gain_frequencies, gain = spectrum(setup.folder / f"{name}_gain.txt")
        # ac and noise step their sweeps apart by up to a few tenths of a percent
        if gain_frequencies.shape != frequencies.shape or not np.allclose(frequencies, gain_frequencies, rtol=1e-2):
            raise DividerNoiseError(f"{name}: gain and noise sweeps differ")
        gain = np.exp(np.interp(np.log(frequencies), np.log(gain_frequencies), np.log(np.maximum(gain, 1e-300))))
        white[stage["name"]] = (moment, frequencies, output ** 2, gain ** 2, slew)

    # every device alone, at each phase of its stage's output cycle
    rows = {}
    for phase in range(PHASES):
        entries = [(f"{stage['name']}_{device['name']}", device, states[stage["name"]]["cycle"][phase])
                   for stage in chain for device in stage["devices"]]
        name = f"devices_{phase}"
        run(replica_deck(setup.includes(), entries, name, sweep), name, "divider_noise")
        for tag, _, _ in entries:
            noise_hz, density = spectrum(setup.folder / f"{name}_{tag}.txt")
            rows.setdefault(tag, []).append(density ** 2)
    device_noise = {}
    for stage in chain:
        for device in stage["devices"]:
            device_noise[f"{stage['name']}.{device['name']}"] = cycle_density(rows[f"{stage['name']}_{device['name']}"])

    # one run with a step into every net after the last
    nets = step_nets(chain)
    fb_clean = measure.window(measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise"), SETTLE, CLEAN_STOP)
    if fb_clean.size < 2:
        raise DividerNoiseError("fb does not run in the clean stage run")
    first = fb_clean[-1] + (CLEAN_PERIODS + STEP_AFTER_EDGE) * period
    starts, ends = step_plan(nets, first, period)
    stop = ends[-1] + (CLEAN_PERIODS + 0.5) * period
    run(chain_deck(setup, chain, frequency, delay, period, stop, ["v(fb)", "v(dn)"], "stages_step", nets,
                   starts, ends, amps), "stages_step", "divider_steps")
    stepped = measure.load_wrdata(setup.folder / "stages_step.txt")
    clean_windows = [(SETTLE, first - period / 2), (ends[-1] + period / 2, stop)]
    slow_hz = noise_hz[noise_hz <= reference_hz / 2]
    found = {"chain": chain, "nets": nets, "white": white, "device_noise": device_noise, "noise_hz": noise_hz,
             "slow_hz": slow_hz, "period": period}
    currents = net_noise(chain, nets, device_noise, noise_hz, reference_hz / 2)
    found["net_noise_a"] = currents
    for node in ("fb", "dn"):
        edges = measure.crossings(stepped["time"], stepped[f"v({node})"], vdd / 2, "rise")
        reference, residual = baseline(edges, period, clean_windows)
        floors = [SETTLE_JITTER / currents[net["name"]] * amps + 2 * residual for net in nets]
        units = responses(segment_shifts(edges, reference, starts, ends, period), amps, SETTLE_RELATIVE, floors)
        transfers = {net["name"]: transfer(unit, slow_hz, period) for net, unit in zip(nets, units)}
        found[node] = {"units": units, "residual": residual, "devices": device_transfers(chain, nets, transfers)}
    return found


# ------------------------------------------------------------------------------
# Edge noise of every stage
# ------------------------------------------------------------------------------

def stage_noise(found, reference_hz, converter_white_s2):
    """White variance (s^2) and slow timing density (s^2/Hz over found['slow_hz']) of every stage.

    The slow part of a stage is each device's cycle-averaged noise through
    its measured transfer to the fb edge, or to dn for the PFD's own gate.
    """
    from ricq.model import noise

    slow_hz = found["slow_hz"]
    chosen = found["noise_hz"] <= slow_hz[-1]
    result = {}
    for stage in found["chain"]:
        node = "dn" if stage["cell"] == "ricq_pfd" else "fb"
        keys = [f"{stage['name']}.{device['name']}" for device in stage["devices"]]
        densities = {key: found["device_noise"][key][chosen] for key in keys}
        transfers = {key: found[node]["devices"][key] for key in keys}
        slow = noise.slow_edge_density(slow_hz, densities, transfers)
        if stage["name"] not in found["white"]:
            white = converter_white_s2
        else:
            moment, frequencies, output, gain, slew = found["white"][stage["name"]]
            if moment == "input":
                white = noise.frozen_white_variance(frequencies, output, gain, slew, reference_hz)
            else:
                white = noise.output_white_variance(frequencies, output, slew, reference_hz)
        result[stage["label"]] = {"white_s2": white, "slow_s2_hz": slow}
    return result
