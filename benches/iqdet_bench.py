#!/usr/bin/env python3
# ==============================================================================
# benches/iqdet_bench.py    I/Q error detector behind the two buffers
# ==============================================================================

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from buf_bench import CELLS, front_end
from ricq.iq_measure import settling_time
from ricq.measure import MeasureError, average, load_wrdata
from ricq.spice import ROOT, SimulationError, Setup

FOLDER = ROOT / "build" / "buf" / "iqdet_bench"

# Each run holds one phase, then steps Q to a second one
STEP_TIME = 35e-9
STOP = 75e-9
RUNS = [(80.0, 100.0), (85.0, 95.0), (88.0, 92.0), (90.0, None)]
WINDOW = 3e-9
SETTLE_SHARE = 0.01


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(setup, name, first, second):
    step = None if second is None else (STEP_TIME, second)
    stop = STEP_TIME if second is None else STOP
    return f"""* iqdet_bench {name}
{setup.includes()}{front_end(first, step)}
.tran 2p {stop:g} 0 2p

.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(det_p) v(det_n) i(vdd_det)
.endc
.end
"""


def simulate(setup, first, second):
    name = f"iqdet_{first:g}" + ("" if second is None else f"_{second:g}")
    setup.run(deck(setup, name, first, second), name)
    return load_wrdata(pathlib.Path(setup.folder) / f"{name}.dat")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(runs):
    outputs = {}
    settle = None
    current = None
    for (first, second), data in runs:
        time = data["time"]
        if time[-1] < (STEP_TIME if second is None else STOP) * (1 - 1e-6):
            raise MeasureError(f"the run from {first:g} deg stopped at {time[-1]:g} s")
        difference = data["v(det_p)"] - data["v(det_n)"]
        outputs[first] = average(time, difference, STEP_TIME - WINDOW, STEP_TIME)
        if second is None:
            current = -average(time, data["i(vdd_det)"], STEP_TIME - WINDOW, STEP_TIME)
            continue
        outputs[second] = average(time, difference, STOP - WINDOW, STOP)
        if (first, second) == RUNS[0]:
            band = SETTLE_SHARE * abs(outputs[second] - outputs[first])
            settle = settling_time(time, difference, STEP_TIME, outputs[second], band)
    phases = np.array(sorted(outputs))
    values = np.array([outputs[phase] for phase in phases])
    slope = np.polyfit(phases, values, 1)[0]
    return outputs, slope, settle, current


def main():
    setup = Setup(FOLDER, "tt", cells=CELLS)
    before = os.times()
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            data = list(pool.map(lambda run: simulate(setup, *run), RUNS))
        outputs, slope, settle, current = figures(list(zip(RUNS, data)))
    except (SimulationError, MeasureError) as error:
        print(f"iqdet_bench failed: {error}", file=sys.stderr)
        return 1
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    lines = [(f"det_mv_{phase:g}", f"{1e3 * outputs[phase]:.3f}") for phase in sorted(outputs)]
    lines += [
        ("det_mv_at_90", f"{1e3 * outputs[90.0]:.3f}"),
        ("slope_mv_per_deg", f"{1e3 * slope:.3f}"),
        ("settle_ns", f"{1e9 * settle:.1f}"),
        ("current_ma", f"{1e3 * current:.3f}"),
        ("cpu_s", f"{cpu:.1f}"),
    ]
    for name, value in lines:
        print(f"{name:<16} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
