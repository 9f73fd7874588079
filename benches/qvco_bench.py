#!/usr/bin/env python3
# ==============================================================================
# benches/qvco_bench.py    QVCO band ends, start-up and quadrature order
# ==============================================================================

import argparse
import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import bench, core, loop, measure, qvco  # noqa: E402
from ricq.spice import ROOT, Setup, SimulationError  # noqa: E402

MARGIN = 0.30
START_BAND = 8
TRIM_CODES = (0, 8, 16, 24, 31)

# At ss and -40 C the tank takes about 4.1 ns to settle from the band kick, so
# the band ends are measured after 6 ns instead of the table's 3 ns.
END_SETTLE = 6e-9


def arguments():
    parser = argparse.ArgumentParser(description="QVCO band ends, start-up and quadrature order at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    bench.crossing_arguments(parser)
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR or build/qvco/CORNER)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--full", action="store_true",
                        help="add the mid-window points, the gain at mid-window and the trim sweep")
    parser.add_argument("--start-only", action="store_true", help="start-up and order runs only")
    parser.add_argument("--band-ends", action="store_true",
                        help="start-up and order runs, band 0 at the bottom and band 15 at the top of the window")
    parser.add_argument("--plot", help="PNG of the tuning curves (with --full)")
    return parser.parse_args()


# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

def crossing_of(options):
    return {key: options[key] for key in ("temp", "vdd", "res", "cap") if options[key] is not None}


def worker_setup(options, name):
    folder = pathlib.Path(options["folder"]) / name
    return Setup(folder, options["corner"], **crossing_of(options))


def table_job(options, index, jobs):
    setup = worker_setup(options, f"table{index}")
    rows, cpu = [], 0.0
    for band, vctrl in jobs:
        frequency, seconds = qvco.band_point(setup, band, vctrl)
        rows.append((band, vctrl, frequency))
        cpu += seconds
    return rows, cpu


def lock_job(options, band, vctrl):
    setup = worker_setup(options, f"lock_{vctrl:.4f}")
    return qvco.band_point(setup, band, vctrl)


def end_job(options, band, vctrl):
    setup = worker_setup(options, f"end{band:02d}_{vctrl:.4f}")
    return qvco.band_point(setup, band, vctrl, settle=END_SETTLE)


def start_job(options):
    setup = worker_setup(options, "start")
    return qvco.start_run(setup, START_BAND, loop.MID_TRIM, setup.vdd / 2)


def order_job(options):
    setup = worker_setup(options, "order")
    return qvco.forced_order(setup, START_BAND, loop.MID_TRIM, setup.vdd / 2, sense=-1)


def trim_job(options, index, codes):
    setup = worker_setup(options, f"trim{index}")
    rows, cpu = [], 0.0
    for code in codes:
        phase, seconds = qvco.trim_point(setup, START_BAND, code, setup.vdd / 2)
        rows.append((code, phase))
        cpu += seconds
    return rows, cpu


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(path, table, corner, view):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    voltages = sorted({vctrl for _, vctrl in table})
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    for band in range(16):
        points = [(vctrl, table[band, vctrl] / 1e9) for vctrl in voltages if (band, vctrl) in table]
        axis.plot(*zip(*points), "o-", markersize=3, linewidth=0.8)
    axis.axhspan(6.272, 6.528, color="grey", alpha=0.15)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"ricq QVCO bands 0 to 15 at {corner} ({view} core, qvco bench)", fontsize=9)
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    arguments_ = arguments()
    folder = arguments_.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "qvco" / arguments_.corner
    options = {"folder": str(folder), "corner": arguments_.corner}
    options.update({key: getattr(arguments_, key) for key in ("temp", "vdd", "res", "cap")})
    vdd = Setup(pathlib.Path(folder) / "header", options["corner"], **crossing_of(options)).vdd
    low, high, middle = MARGIN, round(vdd - MARGIN, 4), round(vdd / 2, 4)
    voltages = (low, middle, high) if arguments_.full else (low, high)
    points = [(band, vctrl) for band in range(16) for vctrl in voltages]
    if arguments_.full:
        points += [(START_BAND, round(middle - 0.05, 4)), (START_BAND, round(middle + 0.05, 4))]
    if arguments_.start_only:
        points = []
    ends = []
    if arguments_.band_ends:
        points = []
        ends = [(0, low), (15, high)]
    workers = max(1, arguments_.workers)
    cpu = 0.0
    table = {}
    failed = None
    locks = []

    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        start = pool.submit(start_job, options)
        order = pool.submit(order_job, options)
        shares = [points[index::workers] for index in range(workers)] if points else []
        tables = [pool.submit(table_job, options, index, share) for index, share in enumerate(shares)]
        trims = []
        end_jobs = [(band, vctrl, pool.submit(end_job, options, band, vctrl)) for band, vctrl in ends]
        if arguments_.full:
            trims = [pool.submit(trim_job, options, index, TRIM_CODES[index::workers]) for index in range(workers)]

        if points:
            try:
                for job in tables:
                    rows, seconds = job.result()
                    cpu += seconds
                    table.update({(band, vctrl): frequency for band, vctrl, frequency in rows})
                print(f"band table (GHz) at vctrl " + "  ".join(f"{vctrl:.2f} V" for vctrl in voltages))
                for band in range(16):
                    print(f"  band {band:2d}: " + "  ".join(f"{table[band, vctrl] / 1e9:.4f}" for vctrl in voltages))
                figures = qvco.band_figures(table, (low, high))
                for name in ("band_low_ghz", "band_high_ghz", "overlap_steps"):
                    print(f"{name} = {figures[name]:.4f}")
                print(f"overlap_worst_band = {figures['overlap_worst_band']}")
                print(f"step_min_pct = {figures['step_min_pct']:.3f}")
                print(f"step_max_pct = {figures['step_max_pct']:.3f}")
                print(f"span_min_steps = {figures['span_min_steps']:.3f}")
                window_gain = (table[START_BAND, high] - table[START_BAND, low]) / (high - low)
                print(f"gain_window_mhz_per_v = {window_gain / 1e6:.1f}")
                if arguments_.full:
                    gain = (table[START_BAND, round(middle + 0.05, 4)]
                            - table[START_BAND, round(middle - 0.05, 4)]) / 0.1
                    print(f"gain_mid_mhz_per_v = {gain / 1e6:.1f}")

                # Gain where the loop settles, from two points either side
                lock_band = core.lock_band(table, low, high)
                lock = round(core.lock_voltage((low, table[lock_band, low]), (high, table[lock_band, high])), 4)
                locks = [(lock_band, vctrl, pool.submit(lock_job, options, lock_band, vctrl))
                         for vctrl in (round(lock - core.LOCK_DELTA, 4), round(lock + core.LOCK_DELTA, 4))]
            except (SimulationError, measure.MeasureError) as error:
                failed = failed or error
                print(f"band table failed: {error}")
            sys.stdout.flush()

        if end_jobs:
            try:
                frequencies = {}
                for band, vctrl, job in end_jobs:
                    frequency, seconds = job.result()
                    cpu += seconds
                    frequencies[band, vctrl] = frequency
                    print(f"band {band:2d} at {vctrl:.2f} V = {frequency / 1e9:.4f} GHz")
                print(f"band_low_ghz = {frequencies[0, low] / 1e9:.4f}")
                print(f"band_high_ghz = {frequencies[15, high] / 1e9:.4f}")
            except (SimulationError, measure.MeasureError) as error:
                failed = failed or error
                print(f"band ends failed: {error}")
            sys.stdout.flush()

        try:
            start_figures, seconds = start.result()
            cpu += seconds
            print(f"start_ns = {start_figures['start_ns']:.3f}")
            print(f"amplitude_v = {start_figures['amplitude_v']:.4f}")
            print(f"kick_mv = {start_figures['kick_v'] * 1e3:.3f}")
            print(f"start_frequency_ghz = {start_figures['frequency_ghz']:.4f}")
            print(f"core_ma = {start_figures['core_ma']:.3f}")
            print(f"core_op_ma = {start_figures['core_op_ma']:.3f}")
        except (SimulationError, measure.MeasureError) as error:
            failed = failed or error
            print(f"start-up failed: {error}")
        sys.stdout.flush()

        try:
            order_figures, seconds = order.result()
            cpu += seconds
            print(f"forced_deg = {order_figures['forced_deg']:.2f}")
            print(f"reverse_start_deg = {order_figures['released_deg']:.2f}")
        except (SimulationError, measure.MeasureError) as error:
            failed = failed or error
            print(f"order run failed: {error}")
        sys.stdout.flush()

        if locks:
            try:
                points = []
                for lock_band, vctrl, job in locks:
                    frequency, seconds = job.result()
                    cpu += seconds
                    points.append((vctrl, frequency))
                print(f"lock_band = {lock_band}")
                print(f"vctrl_lock_v = {(points[0][0] + points[1][0]) / 2:.4f}")
                print(f"gain_lock_mhz_per_v = {core.gain(*points) / 1e6:.1f}")
            except (SimulationError, measure.MeasureError) as error:
                failed = failed or error
                print(f"gain at lock failed: {error}")
            sys.stdout.flush()

        if trims:
            try:
                rows = []
                for job in trims:
                    share, seconds = job.result()
                    rows += share
                    cpu += seconds
                rows.sort()
                for code, phase in rows:
                    print(f"trim_{code:02d}_iq_deg = {phase:.3f}")
                slope = np.polyfit([code for code, _ in rows], [phase for _, phase in rows], 1)[0]
                print(f"trim_step_deg = {slope:.4f}")
            except (SimulationError, measure.MeasureError) as error:
                failed = failed or error
                print(f"trim sweep failed: {error}")

    print(f"cpu_s = {cpu:.1f}")
    if arguments_.plot and table and failed is None:
        view = worker_setup(options, "view").core_view()
        plot(arguments_.plot, table, options["corner"] if options["temp"] is None
             else f"{options['corner']}, {options['temp']:g} C, {vdd:g} V", view)
    if failed is not None:
        sys.exit(f"qvco_bench: {failed}")


if __name__ == "__main__":
    main()
