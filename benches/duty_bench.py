#!/usr/bin/env python3
# ==============================================================================
# benches/duty_bench.py    buffer duty cycle from the running QVCO
# ==============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import duty_measure  # noqa: E402
from ricq.iq_measure import peak_to_peak  # noqa: E402
from ricq.measure import MeasureError, average, delay_degrees, frequency, load_wrdata  # noqa: E402
from ricq.spice import ROOT, Setup, SimulationError, transient  # noqa: E402

BAND = 8
TRIM = 16
SERIALIZER_LOAD = "cap_cmim w=6.3u l=6.3u"

# Kick of 100 mV across the I tank, as an initial condition
KICK_V = 0.1

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# The buffer's input coupling has a 3.4 ns time constant, so the outputs are
# measured from 20 ns, after about six of them and the oscillator's start.
SETTLE = 20e-9
MEASURE = 12e-9
STEP = 3.1e-12
MIN_SWING = 0.2
OUTPUTS = ("clk_ip", "clk_in", "clk_qp", "clk_qn")
SUPPLIES = ("vqvco", "vbuf", "vdiv", "vdet", "vbias")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def codes(vdd):
    lines = [f"vband{bit} band{bit} 0 {vdd if BAND >> bit & 1 else 0}" for bit in range(4)]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd if TRIM >> bit & 1 else 0}" for bit in range(5)]
    return "\n".join(lines)


def deck(setup, stop):
    vdd = setup.vdd
    loads = "\n".join(f"xser_{name} {name} 0 {SERIALIZER_LOAD}" for name in OUTPUTS)
    saved = " ".join(f"v({name})" for name in OUTPUTS) + " " + " ".join(f"i({name})" for name in SUPPLIES)
    middle = vdd / 2
    return f"""* QVCO, quadrature buffers and their loads
{setup.includes(parents=("ricq_qvco",))}
* supplies, kept apart to split the current
vqvco vdd_qvco 0 {{vdd}}
vbuf  vdd_buf  0 {{vdd}}
vdiv  vdd_div  0 {{vdd}}
vdet  vdd_det  0 {{vdd}}
vbias vdd_bias 0 {{vdd}}

* bias, enabled, with the pump's reference diode on ibias_cp
ven   en 0 {{vdd}}
xbias vdd_bias 0 en ibias vbn_cml vvar vmid ricq_bias
xcpref ibias ibias vdd_bias vdd_bias sg13_lv_pmos w=20u l=1u ng=2

* oscillator at band {BAND}, trim {TRIM}, vctrl at mid window
{codes(vdd)}
vctrl vctrl 0 {middle:g}
xqvco vdd_qvco 0 vctrl vvar band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ ip in qp qn ricq_qvco

* buffers
xbufi vdd_buf 0 vbn_cml ip in clk_ip clk_in ricq_buf
xbufq vdd_buf 0 vbn_cml qp qn clk_qp clk_qn ricq_buf

* serializer inputs
{loads}

* first divider stage, with its second stage, and the dummy stage
xdiv1  vdd_div 0 vbn_cml clk_ip clk_in d1_p d1_n ricq_div2_cml
xdiv2  vdd_div 0 vbn_cml d1_p d1_n d2_p d2_n ricq_div2_cml ratio=2
xdummy vdd_div 0 vbn_cml clk_qp clk_qn dummy_p dummy_n ricq_div2_cml

* quadrature detector
xiqdet vdd_det 0 vbn_cml 0 clk_ip clk_in clk_qp clk_qn det_p det_n ricq_iqdet

.ic v(ip)={middle + KICK_V / 2:g} v(in)={middle - KICK_V / 2:g}
{transient(f"{STEP:.4g}", stop, f"{STEP:.4g}", saved.split(), "duty")}"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(wave, stop):
    time = wave["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {time[-1]:g} s")
    start = stop - MEASURE
    swings = {name: peak_to_peak(time, wave[f"v({name})"], start, stop) for name in OUTPUTS}
    if min(swings.values()) < MIN_SWING:
        raise MeasureError("the oscillator is not running: buffer output swings "
                           + ", ".join(f"{name} {value * 1e3:.1f} mV" for name, value in swings.items()))
    result = {}
    duties = {}
    for side in "iq":
        positive, negative = wave[f"v(clk_{side}p)"], wave[f"v(clk_{side}n)"]
        duties[side] = duty_measure.crossing_duty(time, positive, negative, start, stop)
        # The same duty over each half of the window shows whether the run has settled
        middle = start + MEASURE / 2
        first = duty_measure.crossing_duty(time, positive, negative, start, middle)
        second = duty_measure.crossing_duty(time, positive, negative, middle, stop)
        result[f"duty_{side}_pct"] = duties[side]
        result[f"duty_{side}_drift_pct"] = second - first
        result[f"duty_{side}p_midpoint_pct"] = duty_measure.midpoint_duty(time, positive, start, stop)
    result["duty_pct"] = duty_measure.worst(duties.values())
    result["swing_min_v"] = min(swings.values())
    clock_i = wave["v(clk_ip)"] - wave["v(clk_in)"]
    clock_q = wave["v(clk_qp)"] - wave["v(clk_qn)"]
    result["frequency_ghz"] = frequency(time, clock_i, 0.0, start, stop) / 1e9
    result["q_after_i_deg"] = delay_degrees(time, clock_i, clock_q, 0.0, start, stop)
    for name in SUPPLIES:
        result[f"supply_{name[1:]}_ma"] = -average(time, wave[f"i({name})"], start, stop) * 1e3
    return result


def arguments():
    parser = argparse.ArgumentParser(description="ricq buffer duty cycle at one corner and seed")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, help="mismatch seed (under signoff: $SIGNOFF_SEED)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR or build/duty/CORNER)")
    return parser.parse_args()


def main():
    options = arguments()
    seed = options.seed
    folder = options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "duty" / options.corner
    setup = Setup(folder, options.corner, seed=seed)
    stop = SETTLE + MEASURE
    _, cpu = setup.run(deck(setup, stop), "duty")
    print(f"kick_mv = {KICK_V * 1e3:.0f}")
    print(f"seed = {os.environ.get('SIGNOFF_SEED', seed if seed is not None else 'none')}")
    print(f"cpu_s = {cpu:.1f}", flush=True)
    result = figures(load_wrdata(setup.folder / "duty.txt"), stop)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if name.startswith("duty") else f"{name} = {value:.4g}")
    if not np.isfinite(result["duty_pct"]):
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"duty_bench: {error}", file=sys.stderr)
        sys.exit(1)
