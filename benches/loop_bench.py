#!/usr/bin/env python3
# ==============================================================================
# benches/loop_bench.py    closed ricq loop from a phase error
# ==============================================================================

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import loop, measure  # noqa: E402
from ricq.spice import LEAVES, ROOT, Setup, SimulationError  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser(description="ricq closed-loop lock run")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR or build/loop/CORNER)")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated leaves taken from benches/behavioural, or 'all'")
    parser.add_argument("--stop", type=float, default=1.0e-6, help="length of the lock run in s")
    parser.add_argument("--plot", help="PNG of the lock transient")
    return parser.parse_args()


def plot(path, times, offsets, wave, figures, kind):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(times * 1e6, offsets * 1e12, ".-", markersize=2, linewidth=0.8)
    top.axhline(0.0, color="grey", linewidth=0.5)
    top.set_ylabel("feedback - reference (ps)")
    top.set_title(f"ricq lock at {figures['corner']} ({kind}): "
                  f"{figures['phase_error_ps']:.1f} ps mean, {figures['phase_wander_ps']:.1f} ps p-p", fontsize=9)
    step = max(1, len(wave["time"]) // 4000)
    bottom.plot(wave["time"][::step] * 1e6, wave["v(vctrl)"][::step], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    options = arguments()
    if options.behavioural == "all":
        behavioural = set(LEAVES)
    else:
        behavioural = {name for name in options.behavioural.split(",") if name}
    unknown = behavioural - set(LEAVES)
    if unknown:
        sys.exit(f"loop_bench: unknown leaves {sorted(unknown)}")
    folder = options.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / options.corner
    setup = Setup(folder, options.corner, behavioural=behavioural)

    try:
        target = loop.REFERENCE_HZ * loop.DIVISION
        start = loop.find_start(setup, target)
        print(f"start: band {start['band']}, vctrl {start['vctrl']:.4f} V, "
              f"gain {start['gain_hz_per_v'] / 1e6:.0f} MHz/V at {target / 1e9:.3f} GHz")
        held = loop.held_run(setup, start["band"], start["vctrl"])
        print(f"feedback edge at {held['first_edge'] * 1e9:.3f} ns with vctrl held, "
              f"reference path {held['path'] * 1e12:.1f} ps, detector up {held['up']} dn {held['dn']} at start")
        wave, cpu_lock = loop.lock_run(setup, start["band"], start["vctrl"], held, stop=options.stop)
        offset = loop.start_offset(wave, setup.vdd, held["first_edge"])
        figures = loop.lock_figures(wave, setup.vdd)
        times, offsets = loop.edge_trajectory(wave, setup.vdd, held["first_edge"])
    except (SimulationError, measure.MeasureError) as error:
        sys.exit(f"loop_bench: {error}")

    settle = loop.settling_time(times, offsets)
    figures["corner"] = setup.corner
    print(f"start_band = {start['band']}")
    print(f"start_vctrl_v = {start['vctrl']:.4f}")
    print(f"start_gain_mhz_per_v = {start['gain_hz_per_v'] / 1e6:.1f}")
    print(f"start_offset_ps = {offset * 1e12:.2f}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")
    print(f"phase_wander_ps = {figures['phase_wander_ps']:.3f}")
    print(f"settle_20ps_us = {settle * 1e6:.4f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"vctrl_v = {figures['vctrl_v']:.4f}")
    print(f"output_ghz = {figures['output_ghz']:.5f}")
    print(f"iq_phase_deg = {figures['iq_phase_deg']:.3f}")
    print(f"cpu_lock_s = {cpu_lock:.1f}")
    print(f"cpu_total_s = {cpu_lock + held['cpu'] + start['cpu']:.1f}")
    if options.plot:
        kind = "schematic" if not behavioural else "behavioural " + ", ".join(sorted(behavioural))
        if behavioural == set(LEAVES):
            kind = "behavioural blocks"
        plot(options.plot, times, offsets, wave, figures, kind)


if __name__ == "__main__":
    main()
