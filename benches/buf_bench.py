#!/usr/bin/env python3
# ==============================================================================
# benches/buf_bench.py    I and Q buffers from tank sources into their loads
# ==============================================================================

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import bench  # noqa: E402
from ricq import cp_measure  # noqa: E402
from ricq.duty_measure import crossing_duty  # noqa: E402
from ricq.iq_measure import input_capacitance, peak_to_peak  # noqa: E402
from ricq.measure import MeasureError, average, delay_degrees, load_wrdata  # noqa: E402
from ricq.spice import ROOT, SimulationError, Setup  # noqa: E402

CELLS = ["ricq_bias", "ricq_buf", "ricq_iqdet", "ricq_div2_cml"]
PROBES = {
    "reference_ua": "@n.xbias.xmn_ref.nsg13_lv_nmos[ids]",
    "buffer_i_tail_ua": "@n.xbuf_i.xmtail.nsg13_lv_nmos[ids]",
    "buffer_q_tail_ua": "@n.xbuf_q.xmtail.nsg13_lv_nmos[ids]",
    "detector_tail_a_ua": "@n.xdet.xtail_a.nsg13_lv_nmos[ids]",
    "detector_tail_b_ua": "@n.xdet.xtail_b.nsg13_lv_nmos[ids]",
    "divider_tail_ua": "@n.xdivider_i.xmt.nsg13_lv_nmos[ids]",
}

FREQUENCY = 6.4e9
TANK_CM = 0.6
TANK_PEAK = 0.5
SOURCE_OHMS = 200
STOP = 20e-9
WINDOW = 20           # cycles at the end of the run


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def tank_sources(q_degrees, step=None):
    """Tank pairs behind SOURCE_OHMS, each starting at its own zero crossing.

    A pair started mid-swing leaves a charge error on the coupling capacitors
    that takes several nanoseconds to clear. The I pair starts at t = 0 and
    the Q pair q_degrees later. With step given as (time, degrees), Q jumps to
    the new phase at that time.
    """
    period = 1.0 / FREQUENCY
    delay = q_degrees / 360.0 * period
    if step is None:
        q_delay = f"{delay:.6e}"
    else:
        q_delay = f"(time < {step[0]:.6e} ? {delay:.6e} : {step[1] / 360.0 * period:.6e})"
    wave_i = f"sin(2*pi*{FREQUENCY:g}*time)"
    wave_q = f"(time > {delay:.6e})*sin(2*pi*{FREQUENCY:g}*(time - {q_delay}))"
    lines = []
    for name, wave in (("i", wave_i), ("q", wave_q)):
        lines.append(f"b{name}_p tank_{name}_p 0 v = {TANK_CM} + {TANK_PEAK}*{wave}")
        lines.append(f"b{name}_n tank_{name}_n 0 v = {TANK_CM} - {TANK_PEAK}*{wave}")
        for side in "pn":
            lines.append(f"r{name}_{side} tank_{name}_{side} in_{name}_{side} {SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


def front_end(q_degrees, step=None):
    """Both buffers, each with a serializer input (60 fF), a divider and the detector."""
    loads = []
    for node in ("i_p", "i_n", "q_p", "q_n"):
        loads.append(f"xserial_{node} buf_{node} 0 cap_cmim w=6.3u l=6.3u")
    for name in "iq":
        loads.append(f"xdivider_{name} vdd_load 0 high vbn_cml buf_{name}_p buf_{name}_n "
                     f"half_{name}_p half_{name}_n ricq_div2_cml")
    return f"""
* Supplies and bias block
vdd_buf     vdd_buf     0 {{vdd}}
vdd_det     vdd_det     0 {{vdd}}
vdd_load    vdd_load    0 {{vdd}}
vdd_bias    vdd_bias    0 {{vdd}}
vhigh       high        0 {{vdd}}
xbias       vdd_bias 0 vdd_bias ibias vbn_cml vvar vmid ricq_bias
xcpref      ibias ibias vdd_bias vdd_bias sg13_lv_pmos w=20u l=1u ng=2
xlad1       vvar 0 0 rppd w=0.5u l=272u b=0
xlad2       vvar 0 0 rppd w=0.5u l=272u b=0

* Tank sources
{tank_sources(q_degrees, step)}
* Buffers
xbuf_i  vdd_buf 0 high vbn_cml in_i_p in_i_n buf_i_p buf_i_n ricq_buf
xbuf_q  vdd_buf 0 high vbn_cml in_q_p in_q_n buf_q_p buf_q_n ricq_buf

* Serializer and divider inputs
""" + "\n".join(loads) + """

* Detector
xdet    vdd_det 0 high vbn_cml 0 buf_i_p buf_i_n buf_q_p buf_q_n det_p det_n ricq_iqdet
"""


def deck(setup):
    vectors = ("v(tank_i_p) v(in_i_p) v(tank_q_p) v(in_q_p) v(buf_i_p) v(buf_i_n) v(buf_q_p) v(buf_q_n) "
               "i(vdd_buf) i(vdd_det) i(vdd_bias) v(vbn_cml)")
    return f"""* buf_bench
{setup.includes()}{front_end(90.0)}
.tran 1p {STOP:g} 0 1p

.control
op
print {" ".join(PROBES.values())}
set wr_singlescale
set wr_vecnames
run
wrdata buf_bench.dat {vectors}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(data):
    time = data["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {time[-1]:g} s")
    start = STOP - WINDOW / FREQUENCY
    out_i = data["v(buf_i_p)"] - data["v(buf_i_n)"]
    out_q = data["v(buf_q_p)"] - data["v(buf_q_n)"]
    swing = min(peak_to_peak(time, data[f"v(buf_{node})"], start, STOP) for node in ("i_p", "i_n", "q_p", "q_n"))
    high = max(float(data[f"v(buf_{node})"][time >= start].max()) for node in ("i_p", "i_n", "q_p", "q_n"))
    capacitance = []
    resistance = []
    for name in ("i", "q"):
        current = (data[f"v(tank_{name}_p)"] - data[f"v(in_{name}_p)"]) / SOURCE_OHMS
        farads, ohms = input_capacitance(time, data[f"v(in_{name}_p)"], current, FREQUENCY, start, WINDOW - 1)
        capacitance.append(farads)
        resistance.append(ohms)
    return {
        "swing_v": swing,
        "high_v": high,
        "duty_i_pct": crossing_duty(time, data["v(buf_i_p)"], data["v(buf_i_n)"], start, STOP),
        "duty_q_pct": crossing_duty(time, data["v(buf_q_p)"], data["v(buf_q_n)"], start, STOP),
        "i_to_q_deg": delay_degrees(time, out_i, out_q, 0.0, start, STOP),
        "input_cap_ff": 1e15 * max(capacitance),
        "input_res_kohm": 1e-3 * min(resistance),
        "current_ma": -1e3 * average(time, data["i(vdd_buf)"], start, STOP),
        "detector_current_ma": -1e3 * average(time, data["i(vdd_det)"], start, STOP),
        "bias_current_ua": -1e6 * average(time, data["i(vdd_bias)"], start, STOP),
        "vbn_cml_v": average(time, data["v(vbn_cml)"], start, STOP),
    }


def arguments():
    parser = argparse.ArgumentParser(description="ricq quadrature buffers at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    bench.crossing_arguments(parser)
    return parser.parse_args()


def main():
    options = arguments()
    crossing, label = bench.crossing_of(options)
    setup = Setup(ROOT / "build" / "buf" / label, options.corner, cells=CELLS, **crossing)
    try:
        log, cpu = setup.run(deck(setup), "buf_bench")
        results = figures(load_wrdata(pathlib.Path(setup.folder) / "buf_bench.dat"))
        printed = cp_measure.printed(log, list(PROBES.values()))
    except (SimulationError, MeasureError) as error:
        print(f"buf_bench failed: {error}", file=sys.stderr)
        return 1
    lines = [("corner", setup.corner), ("vdd_v", f"{setup.vdd:g}")]
    lines += [(name, f"{printed[probe] * 1e6:.1f}") for name, probe in PROBES.items()]
    lines += [
        ("swing_v", f"{results['swing_v']:.3f}"),
        ("high_v", f"{results['high_v']:.3f}"),
        ("duty_i_pct", f"{results['duty_i_pct']:.2f}"),
        ("duty_q_pct", f"{results['duty_q_pct']:.2f}"),
        ("i_to_q_deg", f"{results['i_to_q_deg']:.2f}"),
        ("input_cap_ff", f"{results['input_cap_ff']:.1f}"),
        ("input_res_kohm", f"{results['input_res_kohm']:.1f}"),
        ("current_ma", f"{results['current_ma']:.3f}"),
        ("detector_current_ma", f"{results['detector_current_ma']:.3f}"),
        ("bias_current_ua", f"{results['bias_current_ua']:.1f}"),
        ("vbn_cml_v", f"{results['vbn_cml_v']:.4f}"),
        ("cpu_s", f"{cpu:.1f}"),
    ]
    for name, value in lines:
        print(f"{name:<20} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
