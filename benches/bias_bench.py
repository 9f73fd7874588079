#!/usr/bin/env python3
# ==============================================================================
# benches/bias_bench.py    bias generator start-up, outputs and disabled current
# ==============================================================================

import argparse
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import bench, cp_measure  # noqa: E402
from ricq.measure import MeasureError, average, crossings, load_wrdata  # noqa: E402
from ricq.spice import ROOT, Setup  # noqa: E402

EN_RISE = 100e-9
STOP = 1.6e-6
MAX_STEP = "0.5n"
SETTLE_BAND = 0.01
# Outputs are called settled when they stay within 1 % of their value at STOP.
OUTPUTS = ("v(vbn_cml)", "v(vvar)", "v(vmid)", "i(vibias)")
TAILS = 20


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def circuit(includes, en_source):
    return includes + f"""
* supplies, kept apart to split the current
vbias vdd_bias  0 {{vdd}}
vpump vdd_pump  0 {{vdd}}
vdrv  vdd_drv   0 {{vdd}}
vtail vdd_tails 0 0.4
vhigh high      0 {{vdd}}

* enable from a CMOS inverter driven through 50 Ohm
ven   en_src 0 {en_source}
ren   en_src en_b 50
xinvp en en_b vdd_drv vdd_drv sg13_lv_pmos w=2u l=0.13u ng=1
xinvn en en_b 0       0       sg13_lv_nmos w=1u l=0.13u ng=1

xbias vdd_bias 0 en ibias_cp vbn_cml vvar vmid ricq_bias

* pump at rest as the load of ibias_cp and vmid
vibias ibias_cp ibias 0
xcp    vdd_pump 0 ibias 0 high 0 high 0 vmid vctrl ricq_cp
vctrl  vctrl 0 0.6

* twenty CML tails of 8 um on vbn_cml
xtails vdd_tails vbn_cml 0 0 sg13_lv_nmos w=160u l=0.5u ng=20
cwvbn  vbn_cml 0 50f

* two 140 kOhm varactor ladders on vvar
vladder vvar vvar_load 0
xlad1   vvar_load 0 0 rppd w=0.5u l=272u b=0
xlad2   vvar_load 0 0 rppd w=0.5u l=272u b=0
cwvvar  vvar_load 0 50f
cwvmid  vmid 0 20f
"""


def transient(name, initial=""):
    return f"""
{initial}
.options method=trap
.tran 0.1n {STOP:.4e} 0 {MAX_STEP}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(en) v(vbn_cml) v(vvar) v(vmid) i(vibias) i(vbias) i(vladder) v(xbias.drive) v(xbias.tap)
.endc
.end
"""


def rising_deck(includes):
    source = f"pulse({{vdd}} 0 {EN_RISE - 25e-12:.6e} 50p 50p 10u 20u)"
    return "* bias start-up from en\n" + circuit(includes, source) + transient("bias_rise")


def zero_state_deck(includes, name, vdd):
    # en is high throughout and the core starts from its zero-current state
    initial = f".ic v(xbias.tap)={vdd} v(xbias.drive)={vdd} v(vbn_cml)=0 v(vvar)=0"
    return "* bias from the zero-current state\n" + circuit(includes, "0") + transient(name, initial)


def static_deck(includes, enabled):
    state = "high" if enabled else "low"
    return f"* bias with en {state}\n" + circuit(includes, "0" if enabled else "{vdd}") + """
.options method=trap
.op
.control
run
print i(vbias) i(vpump) i(vtail) v(vbn_cml)
print @n.xbias.xmn_ref.nsg13_lv_nmos[ids] @n.xbias.xmn_var.nsg13_lv_nmos[ids]
.endc
.end
"""


def without_start_up(setup):
    """Leaf netlist with the start-up device gated off, for the zero-state check."""
    text = setup.netlist.read_text()
    changed, count = re.subn(r"^(xmp_start\s+\S+\s+)foot(\s)", r"\1vdd\2", text, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError("start-up device not found in the bias netlist")
    path = setup.folder / "cells_no_start.spice"
    path.write_text(changed)
    return f".include {setup.header}\n.include {path}\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def settling(wave, start, prefix, figures):
    time = wave["time"]
    for name in OUTPUTS:
        final = wave[name][-1]
        label = name[2:-1]
        figures[f"{prefix}settle_{label}_ns"] = cp_measure.settling_time(
            time, wave[name], start, final, SETTLE_BAND * abs(final)) * 1e9


def arguments():
    parser = argparse.ArgumentParser(description="ricq bias generator at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    bench.crossing_arguments(parser)
    return parser.parse_args()


def main():
    options = arguments()
    crossing, label = bench.crossing_of(options)
    setup = Setup(ROOT / "build" / "bias" / label, options.corner, cells=["ricq_bias", "ricq_cp"], **crossing)
    figures = {"corner_vdd_v": setup.vdd}
    spent = 0.0

    # start-up from en
    _, cpu = setup.run(rising_deck(setup.includes()), "bias_rise")
    spent += cpu
    wave = load_wrdata(setup.folder / "bias_rise.txt")
    edges = crossings(wave["time"], wave["v(en)"], setup.vdd / 2)
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} rising edges on en, one expected")
    settling(wave, edges[0], "", figures)
    window = (STOP - 100e-9, STOP)
    time = wave["time"]
    figures["vbn_cml_v"] = average(time, wave["v(vbn_cml)"], *window)
    figures["vvar_v"] = average(time, wave["v(vvar)"], *window)
    figures["vmid_v"] = average(time, wave["v(vmid)"], *window)
    figures["vmid_error_mv"] = (figures["vmid_v"] - setup.vdd / 2) * 1e3
    figures["ibias_cp_ua"] = -average(time, wave["i(vibias)"], *window) * 1e6
    supply = -average(time, wave["i(vbias)"], *window)
    ladder = average(time, wave["i(vladder)"], *window)
    figures["supply_ua"] = supply * 1e6
    figures["vvar_load_ua"] = ladder * 1e6
    figures["own_current_ua"] = (supply - ladder) * 1e6

    # start-up from the zero-current state, with and without the start-up device
    _, cpu = setup.run(zero_state_deck(setup.includes(), "bias_zero", setup.vdd), "bias_zero")
    spent += cpu
    wave = load_wrdata(setup.folder / "bias_zero.txt")
    figures["zero_state_start_vbn_cml_v"] = wave["v(vbn_cml)"][0]
    settling(wave, wave["time"][0], "zero_state_", figures)
    _, cpu = setup.run(zero_state_deck(without_start_up(setup), "bias_stuck", setup.vdd), "bias_stuck")
    spent += cpu
    wave = load_wrdata(setup.folder / "bias_stuck.txt")
    figures["no_start_up_vbn_cml_v"] = average(wave["time"], wave["v(vbn_cml)"], *window)
    figures["no_start_up_supply_ua"] = -average(wave["time"], wave["i(vbias)"], *window) * 1e6

    # reference and replica currents
    log, cpu = setup.run(static_deck(setup.includes(), True), "bias_on")
    spent += cpu
    values = cp_measure.printed(log, ["@n.xbias.xmn_ref.nsg13_lv_nmos[ids]", "@n.xbias.xmn_var.nsg13_lv_nmos[ids]",
                                      "i(vbias)", "i(vpump)", "i(vtail)"])
    figures["reference_ua"] = values["@n.xbias.xmn_ref.nsg13_lv_nmos[ids]"] * 1e6
    figures["vvar_replica_ua"] = values["@n.xbias.xmn_var.nsg13_lv_nmos[ids]"] * 1e6
    figures["tail_8um_ua"] = -values["i(vtail)"] / TAILS * 1e6
    figures["en_high_pump_idle_ua"] = -values["i(vpump)"] * 1e6

    # en low
    log, cpu = setup.run(static_deck(setup.includes(), False), "bias_off")
    spent += cpu
    values = cp_measure.printed(log, ["i(vbias)", "i(vpump)", "v(vbn_cml)"])
    figures["en_low_supply_na"] = -values["i(vbias)"] * 1e9
    figures["en_low_pump_na"] = -values["i(vpump)"] * 1e9
    figures["en_low_bias_and_pump_na"] = -(values["i(vbias)"] + values["i(vpump)"]) * 1e9
    figures["en_low_vbn_cml_v"] = values["v(vbn_cml)"]

    figures["cpu_s"] = spent
    bench.print_figures(figures)


if __name__ == "__main__":
    bench.run(main, "bias_bench")
