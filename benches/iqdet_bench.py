#!/usr/bin/env python3
# ==============================================================================
# benches/iqdet_bench.py    I/Q detector gain, settling and chopped offset
# ==============================================================================

import argparse
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import bench  # noqa: E402
from ricq.iq_measure import chopped_offset, settling_time, worst  # noqa: E402
from ricq.measure import MeasureError, average, load_wrdata  # noqa: E402
from ricq.spice import ROOT, SimulationError, Setup  # noqa: E402

CELLS = ["ricq_iqdet", "ricq_bias", "ricq_comp"]
FREQUENCY = 6.4e9
BUFFER_HIGH = 1.19             # buffer output levels at tt
BUFFER_SWING = 0.40
SOURCE = "rppd w=6u l=3.6u b=0"   # the buffer's own load, 167 Ohm

STEP_TIME = 35e-9
STOP = 75e-9
WINDOW = 3e-9
SETTLE_SHARE = 0.01
CHOP_TIME = 30e-9
CHOP_STOP = 60e-9
SEEDS = tuple(range(1, 9))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def sources(first, step=None):
    """Buffer-like quadrature pairs behind the buffer's load resistance.

    Q lags I by first degrees, and by step[1] degrees from step[0] on.
    """
    period = 1.0 / FREQUENCY
    delay = first / 360.0 * period
    if step is None:
        q_delay = f"{delay:.6e}"
    else:
        q_delay = f"(time < {step[0]:.6e} ? {delay:.6e} : {step[1] / 360.0 * period:.6e})"
    middle = BUFFER_HIGH - BUFFER_SWING / 2
    half = BUFFER_SWING / 2
    waves = {"i": f"sin(2*pi*{FREQUENCY:g}*time)",
             "q": f"(time > {delay:.6e})*sin(2*pi*{FREQUENCY:g}*(time - {q_delay}))"}
    lines = []
    for name, wave in waves.items():
        lines.append(f"b{name}_p src_{name}_p 0 v = {middle:.4f} + {half:.4f}*{wave}")
        lines.append(f"b{name}_n src_{name}_n 0 v = {middle:.4f} - {half:.4f}*{wave}")
        for side in "pn":
            lines.append(f"xr{name}_{side} src_{name}_{side} buf_{name}_{side} 0 {SOURCE}")
            lines.append(f"xcs{name}_{side} buf_{name}_{side} 0 cap_cmim w=6.25u l=6.25u")
    return "\n".join(lines) + "\n"


def deck(setup, name, first, step, chop, stop):
    return f"""* iqdet_bench {name}
{setup.includes()}
vdd_det  vdd_det 0 {{vdd}}
vdd_bias vdd_bias 0 {{vdd}}
{bench.bias_lines("vdd_bias")}vchop    chop_src 0 {chop}
xrchop   chop_src det_chop 0 rppd w=0.5u l=2u b=0

* Sources
{sources(first, step)}
xdet     vdd_det 0 high vbn_cml det_chop buf_i_p buf_i_n buf_q_p buf_q_n det_p det_n ricq_iqdet
xload    vdd_bias 0 high vbn_cml 0 0 det_p det_n dec ricq_comp

.options method=trap
.tran 2p {stop:g} 0 2p

.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(det_p) v(det_n) i(vdd_det)
.endc
.end
"""


def chop_level(setup, switch_time=None):
    """det_chop low throughout, or low then high at switch_time, with a 50 ps edge."""
    if switch_time is None:
        return "0"
    return f"pwl(0 0 {switch_time:.6e} 0 {switch_time + 50e-12:.6e} {setup.vdd:g})"


def simulate(setup, name, first, step=None, chop_switch=None, stop=STOP):
    setup.run(deck(setup, name, first, step, chop_level(setup, chop_switch), stop), name)
    data = load_wrdata(pathlib.Path(setup.folder) / f"{name}.dat")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{name} stopped at {data['time'][-1]:g} s")
    return data


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def difference(data):
    return data["v(det_p)"] - data["v(det_n)"]


def nominal_figures(step_run, gain_run):
    """Gain near 90 deg, settling of an 80 to 100 deg step, and supply current."""
    time = step_run["time"]
    low = average(time, difference(step_run), STEP_TIME - WINDOW, STEP_TIME)
    high = average(time, difference(step_run), STOP - WINDOW, STOP)
    settle = settling_time(time, difference(step_run), STEP_TIME, high, SETTLE_SHARE * abs(high - low))
    time = gain_run["time"]
    below = average(time, difference(gain_run), STEP_TIME - WINDOW, STEP_TIME)
    above = average(time, difference(gain_run), STOP - WINDOW, STOP)
    gain = (above - below) / 10.0
    if gain <= 0:
        raise MeasureError(f"the detector gain is {gain:g} V/deg, not positive")
    current = -average(time, gain_run["i(vdd_det)"], STEP_TIME - WINDOW, STEP_TIME)
    return gain, settle, current


def seed_offsets(data):
    time = data["time"]
    plain = average(time, difference(data), CHOP_TIME - WINDOW, CHOP_TIME)
    chopped = average(time, difference(data), CHOP_STOP - WINDOW, CHOP_STOP)
    return plain, chopped


def arguments():
    parser = argparse.ArgumentParser(description="I/Q detector at one corner, nominal and on mismatch seeds")
    parser.add_argument("--corner", default="tt")
    bench.crossing_arguments(parser)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--nominal", action="store_true", help="nominal devices only, no mismatch seeds")
    return parser.parse_args()


def main():
    options = arguments()
    crossing, label = bench.crossing_of(options)
    folder = ROOT / "build" / "iqdet" / label
    seeds_run = () if options.nominal else SEEDS
    before = os.times()

    def nominal(job):
        name, first, step = job
        return simulate(Setup(folder / name, options.corner, cells=CELLS, **crossing), name, first, step)

    def seeded(seed):
        setup = Setup(folder / f"seed{seed}", options.corner, cells=CELLS, seed=seed, **crossing)
        return simulate(setup, f"seed{seed}", 90.0, chop_switch=CHOP_TIME, stop=CHOP_STOP)

    try:
        with ThreadPoolExecutor(max_workers=max(1, min(2, options.workers))) as pool:
            step_run, gain_run = pool.map(nominal, [("step", 80.0, (STEP_TIME, 100.0)),
                                                    ("gain", 85.0, (STEP_TIME, 95.0))])
            seeds = list(pool.map(seeded, seeds_run))
        gain, settle, current = nominal_figures(step_run, gain_run)
        offsets = {seed: chopped_offset(*seed_offsets(data)) for seed, data in zip(seeds_run, seeds)}
    except (SimulationError, MeasureError) as error:
        print(f"iqdet_bench failed: {error}", file=sys.stderr)
        return 1
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    print(f"corner           = {options.corner}")
    print(f"gain_mv_per_deg  = {1e3 * gain:.3f}")
    print(f"settle_ns        = {1e9 * settle:.1f}")
    print(f"current_ma       = {1e3 * current:.3f}")
    for seed, (own, residual) in offsets.items():
        print(f"seed {seed}: offset_mv = {1e3 * own:+.2f}  chopped_mv = {1e3 * residual:+.2f}"
              f"  offset_deg = {own / gain:+.2f}  chopped_deg = {residual / gain:+.2f}")
    if not options.nominal:
        print(f"offset_worst_mv  = {1e3 * worst([own for own, _ in offsets.values()]):+.2f}")
        print(f"chopped_worst_mv = {1e3 * worst([residual for _, residual in offsets.values()]):+.2f}")
        print(f"offset_worst_deg = {worst([own for own, _ in offsets.values()]) / gain:+.2f}")
        print(f"chopped_worst_deg = {worst([residual for _, residual in offsets.values()]) / gain:+.2f}")
    print(f"cpu_s            = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
