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

from ricq import bench, loop, measure                         # noqa: E402
from ricq.spice import CIRCUITS, SimulationError, Setup       # noqa: E402

# Locked point of the loop bench at tt in the clean-clone CI run of e9dfb2a
LOCKED_BAND = 8
LOCKED_VCTRL = 0.6471

BLOCKS = {
    "xrefbuf": "reference buffer",
    "xpfd": "PFD",
    "xcp": "charge pump",
    "xbias": "bias",
    "xcore": "QVCO cores",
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


def deck(setup, top_file, probed, enabled, band, vctrl, stop, name):
    """Transient from the tank kick, enabled with vctrl held and the reference running, or with en low."""
    vdd = setup.vdd
    loads = "\n".join(f"xser{node} {node} 0 {loop.SERIALIZER_LOAD}" for node in ("clk_ip", "clk_in", "clk_qp", "clk_qn"))
    vectors = " ".join(probe_vector(instance) for instance in probed)
    period = 1.0 / loop.REFERENCE_HZ
    if enabled:
        reference = f"vref refsrc 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})"
        force = f"vforce vctrl 0 {vctrl:.6f}"
    else:
        reference = "vref refsrc 0 0"
        force = ""
    return f"""* supply current a block, {"enabled with vctrl held" if enabled else "en low"}
{setup.includes()}.include {top_file}
vsup vdd 0 {vdd}
ven en 0 {vdd if enabled else 0}
vpreset preset 0 0
vcompclk comp_clk 0 0
vcompswap comp_swap 0 0
vdetchop det_chop 0 0
{loop.code_sources(band, loop.MID_TRIM, vdd)}
{reference}
rref refsrc ref_in 50
xtop vdd 0 en ref_in preset band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ comp_clk comp_swap det_chop comp_dec fb vctrl clk_ip clk_in clk_qp clk_qn ricq_top_probed
{loads}
{force}
.ic {loop.KICK}
.options method=trap
.tran {loop.STEP:.4g} {stop:.6e} 0 {loop.STEP:.4g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(fb) v(xtop.ip) v(xtop.in) {vectors}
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


def report(title, currents, vdd):
    print(f"{title}")
    print(f"{'block':<24} {'instance':<8} {'current (mA)':>13} {'power (mW)':>11}")
    for instance, current in currents.items():
        print(f"{BLOCKS[instance]:<24} {instance:<8} {current * 1e3:13.4f} {current * vdd * 1e3:11.4f}")
    total = sum(currents.values())
    print(f"{'total':<24} {'':<8} {total * 1e3:13.4f} {total * vdd * 1e3:11.4f}")
    return total


def tank_swing(wave, start, stop):
    """Peak to peak of the I tank's differential voltage over the window."""
    time = wave["time"]
    chosen = (time >= start) & (time <= stop)
    return float(np.ptp(wave["v(xtop.ip)"][chosen] - wave["v(xtop.in)"][chosen]))


def main():
    parser = argparse.ArgumentParser(description="Supply current of each block, enabled and with en low")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=LOCKED_BAND)
    parser.add_argument("--vctrl", type=float, default=LOCKED_VCTRL)
    parser.add_argument("--stop", type=float, default=20e-9, help="transient length in s")
    parser.add_argument("--window", type=float, default=10e-9, help="averaging window before the end, in s")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()

    folder = pathlib.Path(arguments.folder or ROOT / "build" / "power" / arguments.corner)
    setup = Setup(folder, arguments.corner)
    top_text, probed = probed_top((CIRCUITS / "ricq_top.sp").read_text())
    top_file = setup.folder / "ricq_top_probed.sp"
    top_file.write_text(top_text)
    core = os.environ.get("RICQ_CORE_NETLIST") or "schematic"
    print(f"corner {setup.corner}, vdd {setup.vdd} V, core {core}")
    start = arguments.stop - arguments.window
    figures = {}

    for enabled, name in ((True, "enabled"), (False, "disabled")):
        _, cpu = setup.run(deck(setup, top_file, probed, enabled, arguments.band, arguments.vctrl, arguments.stop,
                                name), name)
        wave = measure.load_wrdata(setup.folder / f"{name}.txt")
        currents = averaged_currents(wave, probed, start, arguments.stop)
        edges = measure.window(measure.crossings(wave["time"], wave["v(fb)"], setup.vdd / 2), start, arguments.stop)
        swing = tank_swing(wave, start, arguments.stop)
        if enabled and len(edges) < 2:
            raise measure.MeasureError("fewer than two feedback edges in the window, so the loop is not running")
        title = (f"Enabled: band {arguments.band}, vctrl held at {arguments.vctrl:.4f} V, trim {loop.MID_TRIM}, "
                 f"200 MHz reference" if enabled else "Disabled: en low, preset low, reference held low")
        print()
        total = report(f"{title}, 100 mV tank kick, mean from {start * 1e9:.1f} to {arguments.stop * 1e9:.1f} ns",
                       currents, setup.vdd)
        figures[f"{name}_ma"] = total * 1e3
        figures[f"{name}_mw"] = total * setup.vdd * 1e3
        figures[f"{name}_tank_swing_v"] = swing
        figures[f"{name}_feedback_edges"] = len(edges)
        figures[f"cpu_{name}_s"] = cpu

    print()
    bench.print_figures(figures)


if __name__ == "__main__":
    bench.run(main, "power bench")
