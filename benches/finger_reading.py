#!/usr/bin/env python3
# ==============================================================================
# benches/finger_reading.py    one core NMOS in each extracted reading
# ==============================================================================
# Magic's wiring is left out of every reading, because it is the same in
# all of them, and its gate share is printed apart.

import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import extraction, spice  # noqa: E402
from ricq.measure import MeasureError  # noqa: E402
from ricq.spice import CIRCUITS, ROOT  # noqa: E402

CELL      = "finger_check"
INSTANCE  = "xna1"
MODEL     = "sg13_lv_nmos"
FREQUENCY = 1e6
LVS_DECK  = "ihp-sg13g2/libs.tech/klayout/tech/lvs"

# The core's operating point at tt (schematic, ricq_qvco with its bias
# block): tank nodes 0.606 V, NMOS sources 21.5 mV.
BIASES = {
    "core":    (0.606, 0.606, 0.0215),
    "off":     (0.0,   0.606, 0.0215),
    "vg 0.4":  (0.4,   0.6,   0.0),
    "vg 0.8":  (0.8,   0.6,   0.0),
    "vg 1.2":  (1.2,   1.2,   0.0),
    "vds 0.1": (0.6,   0.1,   0.0),
}
QUANTITIES = ("id", "cgg", "cdd", "css", "cgd", "cdb", "csb")

READINGS = {
    "schematic":     "schematic instance, as in circuits (pre_layout=1)",
    "schematic_pl0": "schematic instance with pre_layout=0",
    "merged":        "Magic, fingers merged by ricq/extraction.py (signed off)",
    "fingers":       "Magic, one device a finger",
    "klayout":       "kit's KLayout LVS netlist as written",
}


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def core_instance(path=CIRCUITS / "ricq_qvco_core.sp", name=INSTANCE):
    """The instance line of the core's cross-coupled NMOS, its comment cut."""
    for line in extraction.logical_lines(pathlib.Path(path).read_text()):
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() == name:
            if len(fields) < 6 or fields[5] != MODEL:
                raise MeasureError(f"{name} in {path} is not a {MODEL}")
            return " ".join(fields)
    raise MeasureError(f"no {name} in {path}")


def with_nodes(line, nodes=("d", "g", "s", "b")):
    fields = line.split()
    return " ".join([fields[0], *nodes, *fields[5:]])


def magic_devices(text):
    """Transistor lines of Magic's netlist of the cell, and the wiring on the gate (F)."""
    devices, gate_wiring = [], 0.0
    for line in extraction.logical_lines(text):
        fields = line.split()
        if not fields:
            continue
        if fields[0][:1].upper() == "X" and len(fields) >= 6 and fields[5] == MODEL:
            devices.append(line)
        elif fields[0][:1].upper() == "C" and len(fields) >= 4 and "g" in fields[1:3]:
            gate_wiring += extraction.number(fields[3])
    if not devices:
        raise MeasureError(f"no {MODEL} in Magic's netlist")
    return devices, gate_wiring


def klayout_devices(text):
    """Transistor lines of the KLayout deck's netlist, written as subcircuit instances.

    The deck ends the bulk on a net of its own behind the ptap1 device, which
    is a wire in simulation, so that net becomes b.
    """
    taps, devices = {}, []
    lines = extraction.logical_lines(text.replace("\\$", "$"))
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1].upper() == "R" and len(fields) >= 4 and fields[3] == "ptap1":
            taps[fields[2]] = fields[1]
    for index, line in enumerate(line for line in lines if line[:1].upper() == "M"):
        fields = line.split()
        if len(fields) < 6 or fields[5] != MODEL:
            raise MeasureError(f"unread KLayout device: {line!r}")
        drain, gate, source, bulk = fields[1:5]
        bulk = taps.get(bulk, bulk)
        params = []
        for field in fields[6:]:
            if "=" not in field:
                raise MeasureError(f"unread KLayout field {field!r} in {line!r}")
            key, value = field.split("=", 1)
            params.append(f"{key.lower()}={value}")
        devices.append(" ".join([f"Xk{index}", drain, gate, source, bulk, MODEL, *params]))
    if not devices:
        raise MeasureError(f"no {MODEL} in the KLayout netlist")
    return devices


def readings(instance, magic_text, klayout_text):
    """Device lines of every reading, on nodes d g s b."""
    fingers, _ = magic_devices(magic_text)
    merged_text, _ = extraction.merge(magic_text)
    merged, _ = magic_devices(merged_text)
    return {
        "schematic": [with_nodes(instance)],
        "schematic_pl0": [with_nodes(instance) + " pre_layout=0"],
        "merged": merged,
        "fingers": fingers,
        "klayout": klayout_devices(klayout_text),
    }


# ------------------------------------------------------------------------------
# Deck and results
# ------------------------------------------------------------------------------

def fingers_of(lines):
    """Fingers of a reading: every device's ng, 1 where it has none."""
    total = 0
    for line in lines:
        params = dict(field.lower().split("=", 1) for field in line.split()[6:] if "=" in field)
        total += int(params.get("ng", "1"))
    return total


def deck(setup, devices, biases=BIASES, frequency=FREQUENCY):
    """One deck with a copy of every reading for each bias and driven terminal.

    Drain current is read at the operating point of the gate-driven copy.
    Each capacitance is the imaginary part of a source current over omega:
    the driven terminal's own with its sign turned, the others' as they are.
    """
    subcircuits, copies, control, ac = [], [], [], []
    for name, lines in devices.items():
        if not lines:
            raise MeasureError(f"reading {name} has no device")
        subcircuits += [f".subckt reading_{name} d g s b", *lines, f".ends reading_{name}"]

    index = 0
    for name in devices:
        for bias, (gate, drain, source) in biases.items():
            label = bias.replace(" ", "_")
            for driven in ("g", "d", "s"):
                index += 1
                levels = {"g": gate, "d": drain, "s": source, "b": 0.0}
                for terminal, level in levels.items():
                    drive = " ac 1" if terminal == driven else ""
                    copies.append(f"v{terminal}{index} {terminal}{index} 0 dc {level:g}{drive}")
                copies.append(f"x{index} d{index} g{index} s{index} b{index} reading_{name}")
                if driven == "g":
                    control += [f"let id{index} = -i(vd{index})",
                                f'echo "result {name} {label} id $&id{index}"']
                    if bias == "core":
                        first = devices[name][0].split()[0].lower()
                        control += [f"let cfr{index} = @n.x{index}.{first}.n{MODEL}[lp_cfr]",
                                    f'echo "result {name} {label} cfr $&cfr{index}"']
                    ac += [f"let cgg{index} = -imag(i(vg{index})) / omega",
                           f'echo "result {name} {label} cgg $&cgg{index}"']
                elif driven == "d":
                    ac += [f"let cdd{index} = -imag(i(vd{index})) / omega",
                           f"let cgd{index} = imag(i(vg{index})) / omega",
                           f"let cdb{index} = imag(i(vb{index})) / omega",
                           f'echo "result {name} {label} cdd $&cdd{index}"',
                           f'echo "result {name} {label} cgd $&cgd{index}"',
                           f'echo "result {name} {label} cdb $&cdb{index}"']
                else:
                    ac += [f"let css{index} = -imag(i(vs{index})) / omega",
                           f"let csb{index} = imag(i(vb{index})) / omega",
                           f'echo "result {name} {label} css $&css{index}"',
                           f'echo "result {name} {label} csb $&csb{index}"']

    return "\n".join([
        "* one core NMOS in each reading",
        setup.includes().rstrip(),
        *subcircuits,
        *copies,
        ".control",
        "op",
        *control,
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let omega = 2 * pi * {frequency:g}",
        *ac,
        ".endc",
        ".end",
    ]) + "\n"


def parse(log, names, biases=BIASES, quantities=QUANTITIES):
    """{(reading, bias, quantity): value} from the deck's result lines; all must be there."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("result "):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise MeasureError(f"garbled result line: {line!r}")
        _, name, label, quantity, text = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"not a number in {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"not finite in {line!r}")
        key = (name, label.replace("_", " "), quantity)
        if key in found:
            raise MeasureError(f"{key} printed twice")
        found[key] = value
    wanted = {(name, bias, quantity) for name in names for bias in biases for quantity in quantities}
    wanted |= {(name, "core", "cfr") for name in names if "core" in biases}
    missing = sorted(wanted - set(found))
    if missing:
        raise MeasureError(f"{len(missing)} results missing, first {missing[0]}")
    return found


# ------------------------------------------------------------------------------
# Extractions
# ------------------------------------------------------------------------------

def magic_extract(folder, gds, instance):
    """Magic's netlist of the cell, through signoff extract.

    signoff writes build/extracted/CELL.spice under the folder it runs in,
    so it runs in a folder of its own to leave the core's extraction alone.
    """
    config = folder / "signoff" / f"{CELL}.toml"
    netlist = folder / "build" / "extracted" / f"{CELL}.spice"
    netlist.unlink(missing_ok=True)
    config.parent.mkdir(parents=True, exist_ok=True)
    (folder / f"{CELL}.sp").write_text(f".subckt {CELL} d g s b\n{with_nodes(instance)}\n.ends {CELL}\n")
    corners = "".join(
        f'\n[[corner]]\nname    = "{name}"\nprocess = "{name}"\nvdd     = {corner["vdd"]}\ntemp    = {corner["temp"]}\n'
        for name, corner in spice.corners().items() if name in ("tt", "ss", "ff"))
    config.write_text(
        'kind = "analog"\nkit  = "ihp-sg13g2"\n' + corners
        + f'\n[[cell]]\nname      = "{CELL}"\nlayout    = "{gds.resolve()}"\nschematic = "{CELL}.sp"\n')
    result = subprocess.run(["signoff", "extract", str(config.relative_to(folder)), CELL], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        raise MeasureError(f"signoff extract failed (exit {result.returncode}): {result.stdout}{result.stderr}")
    return netlist.read_text()


def klayout_extract(folder, gds, python):
    """The kit's KLayout LVS run against the drawn schematic; its netlist, once it matched."""
    deck = pathlib.Path(os.environ["PDK_ROOT"]) / LVS_DECK
    run = folder / "klayout"
    shutil.rmtree(run, ignore_errors=True)
    result = subprocess.run([python, "run_lvs.py", f"--layout={gds.resolve()}",
                             f"--netlist={gds.resolve().with_suffix('.cdl')}",
                             f"--run_dir={run.resolve()}", f"--topcell={CELL}"],
                            cwd=deck, capture_output=True, text=True)
    (folder / "klayout.log").write_text(result.stdout + result.stderr)
    if "Comparison mode: PASS" not in result.stdout + result.stderr:
        raise MeasureError(f"the kit's LVS did not match the drawn device, see {folder / 'klayout.log'}")
    return (run / f"{CELL}_extracted.cir").read_text()


def drawn_matches(cdl_text, instance):
    """The drawn device has the instance's w, l and ng."""
    def sizes(line):
        params = dict(field.lower().split("=", 1) for field in line.split()[6:] if "=" in field)
        return tuple(extraction.number(params[key]) for key in ("w", "l", "ng"))
    drawn = [line for line in cdl_text.splitlines() if line.upper().startswith("M")]
    if len(drawn) != 1:
        raise MeasureError("the drawn schematic holds no single transistor")
    return all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(sizes(drawn[0]), sizes(instance)))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(values, devices, gate_wiring, header):
    names = list(devices)
    lines = [header, ""]
    lines.append("Readings (device lines, nodes d g s b):")
    for name in names:
        lines.append(f"  {name:<14} {READINGS[name]}, {len(devices[name])} device(s)")
        lines.append(f"  {'':<14} {devices[name][0]}")
    lines.append(f"Magic's wiring on the gate, left out of every reading: {gate_wiring * 1e15:.2f} fF")

    for bias, (gate, drain, source) in BIASES.items():
        lines += ["", f"Bias {bias}: vg {gate:g} V, vd {drain:g} V, vs {source:g} V, vb 0 V, "
                  f"capacitances at {FREQUENCY / 1e6:g} MHz"]
        lines.append(f"  {'reading':<14} {'id (mA)':>9}" + "".join(f" {q + ' (fF)':>10}" for q in QUANTITIES[1:]))
        for name in names:
            row = f"  {name:<14} {values[name, bias, 'id'] * 1e3:9.4f}"
            row += "".join(f" {values[name, bias, q] * 1e15:10.2f}" for q in QUANTITIES[1:])
            lines.append(row)

    base = values["merged", "core", "cgg"]
    lines += ["", "Gate capacitance at the core's bias against the signed-off reading, and the model's",
              "outer fringe (lp_cfr of one finger times the reading's fingers, each side):"]
    lines.append(f"  {'reading':<14} {'cgg (fF)':>9} {'change':>8} {'fingers':>8} {'lp_cfr (fF)':>12} {'fringe (fF)':>12}")
    for name in names:
        value = values[name, "core", "cgg"]
        count = fingers_of(devices[name])
        fringe = values[name, "core", "cfr"]
        lines.append(f"  {name:<14} {value * 1e15:9.2f} {100 * (value / base - 1):+7.1f}% {count:8d} "
                     f"{fringe * 1e15:12.4f} {fringe * count * 1e15:12.3f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Magic, KLayout and schematic readings of one core NMOS at tt")
    parser.add_argument("--gds", default=str(ROOT / "build/fingers" / f"{CELL}.gds"))
    parser.add_argument("--folder", default=str(ROOT / "build/fingers"))
    parser.add_argument("--output", default=str(ROOT / "doc/results/finger_reading.txt"))
    parser.add_argument("--tree", default="unknown", help="tree named in the result header")
    parser.add_argument("--kit-python", default=os.environ.get("PYTHON_EXE", "python3"),
                        help="a Python with the klayout module, for the kit's LVS deck")
    options = parser.parse_args()

    folder = pathlib.Path(options.folder).resolve()
    gds = pathlib.Path(options.gds)
    instance = core_instance()
    if not drawn_matches(gds.with_suffix(".cdl").read_text(), instance):
        raise MeasureError(f"{gds} is not drawn as {INSTANCE}: {instance}")

    magic_text = magic_extract(folder / "magic", gds, instance)
    klayout_text = klayout_extract(folder, gds, options.kit_python)
    devices = readings(instance, magic_text, klayout_text)
    _, gate_wiring = magic_devices(magic_text)

    setup = spice.Setup(folder / "sim", "tt", cells=[])
    log, seconds = setup.run(deck(setup, devices), "finger_reading")
    values = parse(log, devices)

    header = (f"# Written by 'make finger-reading' (benches/finger_reading.py at tt, layout/finger_check.py "
              f"drawn, Magic and the kit's KLayout LVS deck, tree at {options.tree} before the run), "
              f"ngspice {seconds:.1f} CPU s")
    text = report(values, devices, gate_wiring, header)
    pathlib.Path(options.output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
