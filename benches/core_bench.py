#!/usr/bin/env python3
# ==============================================================================
# benches/core_bench.py    drawn QVCO core bands with its loads
# ==============================================================================

import argparse
import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import loop, measure, qvco  # noqa: E402
from ricq.core import CoreSetup  # noqa: E402
from ricq.spice import ROOT, SimulationError  # noqa: E402

MARGIN = 0.30
START_BAND = 8


def arguments():
    parser = argparse.ArgumentParser(description="band ends and settled amplitude of the QVCO core at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR or build/core/CORNER)")
    parser.add_argument("--workers", type=int, default=2)
    return parser.parse_args()


# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

def table_job(folder, corner, index, jobs):
    setup = CoreSetup(pathlib.Path(folder) / f"table{index}", corner)
    rows, cpu = [], 0.0
    for band, vctrl in jobs:
        frequency, seconds = qvco.band_point(setup, band, vctrl)
        rows.append((band, vctrl, frequency))
        cpu += seconds
    return rows, cpu


def start_job(folder, corner):
    setup = CoreSetup(pathlib.Path(folder) / "start", corner)
    return qvco.start_run(setup, START_BAND, loop.MID_TRIM, setup.vdd / 2)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    options = arguments()
    folder = pathlib.Path(options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "core" / options.corner)
    vdd = CoreSetup(folder / "header", options.corner).vdd
    low, high = MARGIN, round(vdd - MARGIN, 4)
    points = [(band, vctrl) for band in range(16) for vctrl in (low, high)]
    workers = max(1, options.workers)
    cpu = 0.0
    table = {}
    failed = None

    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        start = pool.submit(start_job, str(folder), options.corner)
        tables = [pool.submit(table_job, str(folder), options.corner, index, points[index::workers])
                  for index in range(workers)]

        # Band ends
        print(f"band points: {qvco.BAND_KICK * 1e3:g} mV differential kick on the I tank, "
              f"frequency over 2 ns after 3 ns")
        print(f"start-up: {qvco.START_KICK * 1e3:g} mV differential kick on the I tank, band {START_BAND} at {vdd / 2:.2f} V")
        try:
            for job in tables:
                rows, seconds = job.result()
                cpu += seconds
                table.update({(band, vctrl): frequency for band, vctrl, frequency in rows})
            print(f"band table (GHz) at vctrl {low:.2f} V  {high:.2f} V")
            for band in range(16):
                print(f"  band {band:2d}: {table[band, low] / 1e9:.4f}  {table[band, high] / 1e9:.4f}")
            figures = qvco.band_figures(table, (low, high))
            for name in ("band_low_ghz", "band_high_ghz", "overlap_steps"):
                print(f"{name} = {figures[name]:.4f}")
            print(f"overlap_worst_band = {figures['overlap_worst_band']}")
            print(f"step_min_pct = {figures['step_min_pct']:.3f}")
            print(f"step_max_pct = {figures['step_max_pct']:.3f}")
            print(f"span_min_steps = {figures['span_min_steps']:.3f}")
        except (SimulationError, measure.MeasureError) as error:
            failed = failed or error
            print(f"band table failed: {error}")
        sys.stdout.flush()

        # Settled amplitude, band 8 at mid control
        try:
            start_figures, seconds = start.result()
            cpu += seconds
            print(f"amplitude_v = {start_figures['amplitude_v']:.4f}")
            print(f"start_ns = {start_figures['start_ns']:.3f}")
            print(f"kick_mv = {start_figures['kick_v'] * 1e3:.3f}")
            print(f"start_frequency_ghz = {start_figures['frequency_ghz']:.4f}")
            print(f"core_ma = {start_figures['core_ma']:.3f}")
        except (SimulationError, measure.MeasureError) as error:
            failed = failed or error
            print(f"start-up failed: {error}")

    print(f"cpu_s = {cpu:.1f}")
    if failed is not None:
        sys.exit(f"core_bench: {failed}")


if __name__ == "__main__":
    main()
