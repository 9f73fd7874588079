#!/usr/bin/env python3
# ==============================================================================
# benches/qvco_bench.py    QVCO band table, quadrature order and trim
# ==============================================================================

import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import loop, measure, qvco  # noqa: E402
from ricq.spice import ROOT, Setup, SimulationError  # noqa: E402

CONTROL = (0.30, 0.60, 0.90)
ORDER_BAND = 8
TRIM_CODES = (0, 8, 16, 24, 31)


def arguments():
    parser = argparse.ArgumentParser(description="QVCO band table, quadrature order and trim at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--plot", default=str(ROOT / "build" / "qvco" / "tuning.png"))
    return parser.parse_args()


def worker_setup(corner, index):
    return Setup(ROOT / "build" / "qvco" / f"{corner}_{index}", corner)


def table_job(corner, index, jobs):
    setup = worker_setup(corner, index)
    return [(band, vctrl, *loop.band_point(setup, band, vctrl)) for band, vctrl in jobs]


def order_job(corner, index, sense):
    return qvco.forced_order(worker_setup(corner, index), ORDER_BAND, sense)


def trim_job(corner, index, codes):
    setup = worker_setup(corner, index)
    return [(code, *qvco.trim_point(setup, ORDER_BAND, code)) for code in codes]


def plot(path, table):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    for band in range(16):
        axis.plot(CONTROL, [table[band, vctrl] / 1e9 for vctrl in CONTROL], "o-", markersize=3, linewidth=0.8)
    axis.axhspan(6.272, 6.528, color="grey", alpha=0.15)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("ricq QVCO bands 0 to 15 at tt (schematic, qvco bench)", fontsize=9)
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    options = arguments()
    workers = max(1, options.workers)
    points = [(band, vctrl) for band in range(16) for vctrl in CONTROL]
    shares = [points[index::workers] for index in range(workers)]
    cpu = 0.0
    table = {}
    try:
        with concurrent.futures.ProcessPoolExecutor(workers) as pool:
            for result in pool.map(table_job, [options.corner] * workers, range(workers), shares):
                for band, vctrl, frequency, seconds in result:
                    table[band, vctrl] = frequency
                    cpu += seconds
            print("band table (GHz) at vctrl " + "  ".join(f"{vctrl:.2f} V" for vctrl in CONTROL))
            for band in range(16):
                print(f"  band {band:2d}: " + "  ".join(f"{table[band, vctrl] / 1e9:.4f}" for vctrl in CONTROL))
            for name, value in qvco.band_figures(table, CONTROL).items():
                print(f"{name} = {value:.4f}")
            sys.stdout.flush()

            orders = list(pool.map(order_job, [options.corner] * 2, range(2), (+1, -1)))
            for (sense, forced, settled, seconds) in orders:
                cpu += seconds
                label = "lagging" if sense > 0 else "leading"
                print(f"order_forced_{label}_deg = {forced:.2f}")
                print(f"order_after_{label}_deg = {settled:.2f}")
            sys.stdout.flush()

            shares = [TRIM_CODES[index::workers] for index in range(workers)]
            trim_rows = sorted(row for share in pool.map(trim_job, [options.corner] * workers, range(workers), shares)
                               for row in share)
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"qvco_bench: {error}")

    for code, phase, seconds in trim_rows:
        cpu += seconds
        print(f"trim_{code:02d}_iq_deg = {phase:.3f}")
    codes = np.array([row[0] for row in trim_rows])
    phases = np.array([row[1] for row in trim_rows])
    print(f"trim_step_deg = {np.polyfit(codes, phases, 1)[0]:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    plot(options.plot, table)
    wrong = [settled for (_, _, settled, _) in orders if not 80.0 < settled < 100.0]
    if wrong:
        sys.exit(f"qvco_bench: the quadrature order settled at {wrong} deg, not +90")


if __name__ == "__main__":
    main()
