#!/usr/bin/env python3
# ==============================================================================
# benches/divider_bench.py    divide-by-32 chain count, current and speed
# ==============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import blocks, cp_measure  # noqa: E402
from ricq.divider_measure import cycle_counts, division_ratio, highest_passing, rise_time  # noqa: E402
from ricq.measure import MeasureError, average, crossings, load_wrdata, window  # noqa: E402
from ricq.spice import ROOT, Setup, SimulationError  # noqa: E402

CELLS = ["ricq_bias", "ricq_buf", "ricq_div2_cml", "ricq_cml2cmos", "ricq_div2_tspc", "ricq_pfd"]

RATIO = 32
CHAIN_MHZ = (5970, 6530, 6860)
SWEEP_GHZ = np.arange(5.5, 13.01, 0.5)

# Tank source as in the buffer bench: 0.5 V peak on each side at 0.6 V,
# behind 200 Ohm
TANK_CM = 0.6
TANK_PEAK = 0.5
SOURCE_OHMS = 200

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

# The buffer's input coupling and the converter's bias settle over the first
# few nanoseconds, which shortens the fb cycles that end there, so the window
# opens at 8 ns.
SETTLE = 8e-9
FEEDBACK_CYCLES = 4.2
STAGE_SETTLE = 1.5e-9
STAGE_STOP = 3.5e-9
MAX_STEP = "3.1p"

CHAIN_VECTORS = ["v(clk_p)", "v(clk_n)", "v(xdivider.d1_p)", "v(xdivider.d1_n)", "v(xdivider.d2_p)",
                 "v(xdivider.d2_n)", "v(xdivider.d3_p)", "v(xdivider.d3_n)", "v(xdivider.ck800)",
                 "v(xdivider.ck400)", "v(fb)", "i(vdd)"]
PROBES = ("@n.xbias.xmn_ref.nsg13_lv_nmos[ids]",
          "@n.xdivider.xdiv1.xmt.nsg13_lv_nmos[ids]",
          "@n.xdivider.xdiv2.xmt.nsg13_lv_nmos[ids]",
          "@n.xdivider.xdiv3.xmt.nsg13_lv_nmos[ids]",
          "@n.xbuf.xmtail.nsg13_lv_nmos[ids]",
          "v(vbn_cml)")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def front_end(frequency):
    """Bias block, tank source and the I buffer with its serializer loads."""
    wave = f"sin(2*pi*{frequency:.6e}*time)"
    return f"""
* supplies, kept apart to split the current
vdd    vdd       0 {{vdd}}
vbuf   vdd_buf   0 {{vdd}}
vbias  vdd_bias  0 {{vdd}}
vhigh  high      0 {{vdd}}

* bias block, its pump output sunk by a diode as in the pump
xbias  vdd_bias 0 high ibias vbn_cml vvar vmid ricq_bias
xcpref ibias ibias vdd_bias vdd_bias sg13_lv_pmos w=20u l=1u ng=2
xlad1  vvar 0 0 rppd w=0.5u l=272u b=0
xlad2  vvar 0 0 rppd w=0.5u l=272u b=0

* tank source
btank_p tank_p 0 v = {TANK_CM} + {TANK_PEAK}*{wave}
btank_n tank_n 0 v = {TANK_CM} - {TANK_PEAK}*{wave}
rtank_p tank_p in_p {SOURCE_OHMS}
rtank_n tank_n in_n {SOURCE_OHMS}

* I buffer with the serializer inputs
xbuf   vdd_buf 0 high vbn_cml in_p in_n clk_p clk_n ricq_buf
xser_p clk_p 0 cap_cmim w=6.3u l=6.3u
xser_n clk_n 0 cap_cmim w=6.3u l=6.3u
"""


def tran(stop, vectors, name):
    listed = " ".join(vectors)
    probes = " ".join(PROBES)
    return f"""
.options method=trap
.tran 1p {stop:.6e} 0 {MAX_STEP}
.control
op
print {probes}
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {listed}
.endc
.end
"""


def chain_deck(setup, frequency, stop):
    # fb drives the PFD, whose reference input is held low
    return (f"* ricq_divider at {frequency / 1e6:.0f} MHz\n" + setup.includes(parents=("ricq_divider",))
            + front_end(frequency) + """
xdivider vdd 0 high vbn_cml clk_p clk_n fb ricq_divider
vpfd     vdd_pfd 0 {vdd}
vref     ref 0 0
xpfd     vdd_pfd 0 ref fb up up_b dn dn_b ricq_pfd
""" + tran(stop, CHAIN_VECTORS, "chain"))


def stage_deck(setup, frequency):
    # The first stage is loaded by the second, as in the chain
    return (f"* ricq_div2_cml at {frequency / 1e9:.2f} GHz\n" + setup.includes()
            + front_end(frequency) + """
xfirst  vdd 0 high vbn_cml clk_p clk_n q_p q_n ricq_div2_cml
xsecond vdd 0 high vbn_cml q_p q_n r_p r_n ricq_div2_cml ratio=2
""" + tran(STAGE_STOP, ["v(clk_p)", "v(clk_n)", "v(q_p)", "v(q_n)"], "stage"))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def operating_point(log):
    values = cp_measure.printed(log, list(PROBES))
    return {
        "reference_ua": values[PROBES[0]] * 1e6,
        "tail1_ua": values[PROBES[1]] * 1e6,
        "tail2_ua": values[PROBES[2]] * 1e6,
        "tail3_ua": values[PROBES[3]] * 1e6,
        "buffer_tail_ua": values[PROBES[4]] * 1e6,
        "vbn_cml_v": values[PROBES[5]],
    }


def run_chain(setup, frequency):
    feedback_period = RATIO / frequency
    stop = SETTLE + FEEDBACK_CYCLES * feedback_period
    log, cpu = setup.run(chain_deck(setup, frequency, stop), "chain")
    data = load_wrdata(setup.folder / "chain.txt")
    time = data["time"]
    clock = data["v(clk_p)"] - data["v(clk_n)"]
    level = setup.vdd / 2
    # End the window early so that an fb edge near the end still has input edges after it
    end = stop - 2 / frequency
    result = operating_point(log)
    result["ratio"] = division_ratio(time, clock, data["v(fb)"], SETTLE, end, output_level=level)
    result["counts"] = cycle_counts(time, clock, data["v(fb)"], SETTLE, end, output_level=level)
    edges = window(crossings(time, data["v(fb)"], level), SETTLE, end)
    result["supply_ma"] = -average(time, data["i(vdd)"], edges[0], edges[-1]) * 1e3
    result["fb_rise_ps"] = rise_time(time, data["v(fb)"], 0.1 * setup.vdd, 0.9 * setup.vdd, SETTLE, end) * 1e12
    result["delays_ps"] = stage_delays(data, setup.vdd, frequency)
    result["cpu_s"] = cpu
    return result


def stage_delays(data, vdd, frequency):
    """Delay of each stage from the clock crossing that moves it, as the model bench takes it."""
    wave = dict(data, **{"v(in_p)": data["v(clk_p)"], "v(in_n)": data["v(clk_n)"]})
    delays = {}
    period = 1.0 / frequency
    for name, source, target, edge in blocks.STAGES:
        clock, clock_level = blocks.stage_signal(wave, source, vdd)
        output, output_level = blocks.stage_signal(wave, target, vdd)
        delays[name] = blocks.stage_delay(data["time"], clock, clock_level, output, output_level, edge, SETTLE,
                                          period) * 1e12
        period *= 2
    return delays


def stage_divides(setup, frequency):
    _, cpu = setup.run(stage_deck(setup, frequency), "stage")
    data = load_wrdata(setup.folder / "stage.txt")
    time = data["time"]
    clock = data["v(clk_p)"] - data["v(clk_n)"]
    output = data["v(q_p)"] - data["v(q_n)"]
    end = STAGE_STOP - 2 / frequency
    if len(window(crossings(time, output, 0.0), STAGE_SETTLE, end)) < 3:
        return False, cpu
    counts = cycle_counts(time, clock, output, STAGE_SETTLE, end)
    return bool(np.all(counts == 2)), cpu


def figure(name, value):
    print(f"{name:<24} = {value}")


def arguments():
    parser = argparse.ArgumentParser(description="ricq divider chain at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, help="crossing: temperature in C")
    parser.add_argument("--vdd", type=float, help="crossing: supply in V")
    parser.add_argument("--res", choices=("typ", "bcs", "wcs"), help="crossing: rppd corner")
    parser.add_argument("--cap", choices=("typ", "bcs", "wcs"), help="crossing: cap_cmim corner")
    parser.add_argument("--seed", type=int, help="mismatch seed")
    parser.add_argument("--folder", help="run folder (default build/divider/CORNER)")
    parser.add_argument("--no-sweep", action="store_true", help="skip the first stage's speed sweep")
    parser.add_argument("--mhz", type=int, nargs="+", default=CHAIN_MHZ, help="chain input frequencies")
    return parser.parse_args()


def main():
    options = arguments()
    crossing = {key: getattr(options, key) for key in ("temp", "vdd", "res", "cap")}
    label = options.corner + "".join(f"_{key}{value:g}" if isinstance(value, float) else f"_{key}{value}"
                                     for key, value in crossing.items() if value is not None)
    if options.seed is not None:
        label += f"_seed{options.seed}"
    folder = pathlib.Path(options.folder or ROOT / "build" / "divider" / label)
    figure("corner", label)
    failures = []
    spent = 0.0

    setup = Setup(folder / "chain", options.corner, cells=CELLS, seed=options.seed, **crossing)
    for number, mhz in enumerate(options.mhz):
        try:
            result = run_chain(setup, mhz * 1e6)
        except MeasureError as error:
            failures.append(mhz)
            figure(f"count_{mhz}_mhz", "none")
            print(f"divider fails at {mhz} MHz: {error}", file=sys.stderr)
            continue
        spent += result["cpu_s"]
        if number == 0:
            for key in ("reference_ua", "vbn_cml_v", "tail1_ua", "tail2_ua", "tail3_ua", "buffer_tail_ua"):
                figure(key, f"{result[key]:.4g}")
        figure(f"count_{mhz}_mhz", " ".join(str(count) for count in result["counts"]))
        figure(f"ratio_{mhz}_mhz", f"{result['ratio']:.3f}")
        figure(f"supply_ma_{mhz}_mhz", f"{result['supply_ma']:.3f}")
        figure(f"fb_rise_ps_{mhz}_mhz", f"{result['fb_rise_ps']:.1f}")
        figure(f"delay_conv_ps_{mhz}_mhz", f"{result['delays_ps']['conv']:.1f}")
        figure(f"divider_delay_ps_{mhz}_mhz", f"{sum(result['delays_ps'].values()):.1f}")
        figure(f"cpu_s_{mhz}_mhz", f"{result['cpu_s']:.1f}")
        if np.any(result["counts"] != RATIO) or abs(result["ratio"] - RATIO) > 0.01:
            failures.append(mhz)
            print(f"divider fails at {mhz} MHz, input cycles per fb cycle {result['counts'].tolist()}",
                  file=sys.stderr)

    if not options.no_sweep:
        setup = Setup(folder / "stage", options.corner, cells=CELLS, seed=options.seed, **crossing)
        results = {}
        for ghz in SWEEP_GHZ:
            passed, cpu = stage_divides(setup, ghz * 1e9)
            spent += cpu
            results[ghz] = passed
            if not passed:
                break
        figure("first_stage_max_ghz", f"{highest_passing(results):.1f}")

    figure("cpu_s", f"{spent:.1f}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"divider_bench: {error}", file=sys.stderr)
        sys.exit(1)
