#!/usr/bin/env python3
# ==============================================================================
# benches/iq_settling.py    detector settling after fixed trim code jumps
# ==============================================================================

import argparse
import pathlib
import sys
import warnings

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import iq_bench  # noqa: E402
from ricq import iq_measure  # noqa: E402
from ricq.measure import MeasureError, load_wrdata  # noqa: E402
from ricq.spice import ROOT, SimulationError, Setup  # noqa: E402

# Code and swap level after each decision, from code 16 and swap low. det_chop
# follows comp_swap as in the searcher. The default is 8 codes up without the
# chop, then 16 codes down with it, the largest jump of the search.
PATTERN = ((24, 0), (8, 1))
FIRST = 150e-9
HOLD = 150e-9
BANDS = (1e-3, 0.3e-3, 0.1e-3)
# The slow tail is fitted from this long after a code change, and from this
# long after power-up
TAIL_FROM = 30e-9
START_FROM = 40e-9
# Where no tail can be fitted, the window means must stay this close to their
# mean, which then stands for the settled value
FLAT = 5e-6
# The bench's residual is checked at these first decisions, and at these
# changes of its spacing
START_CHECKS = (30e-9, 40e-9, 50e-9, 60e-9)
SPACING_CHECKS = (-2e-9, -1e-9, 0.0, 2e-9)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(points, vdd):
    """PWL text from (time, level) steps with the logic edge."""
    level = points[0][1]
    text = [f"0 {vdd if level else 0}"]
    for instant, new in points[1:]:
        if new == level:
            continue
        text.append(f"{instant:.6e} {vdd if level else 0}")
        text.append(f"{instant + iq_bench.LOGIC_EDGE:.6e} {vdd if new else 0}")
        level = new
    return " ".join(text)


def pattern_controls(vdd, first, hold, pattern=PATTERN):
    """Sources that step the trim, swap and chop through pattern, clocked as the searcher clocks them."""
    decisions = [first + index * hold for index in range(len(pattern))]
    states = [(16, 0)] + list(pattern)
    lines = {}
    clock = [(0.0, False)]
    for instant in decisions:
        clock += [(instant, True), (instant + iq_bench.HIGH, False)]
    lines["comp_clk"] = clock
    changes = [0.0] + [instant + iq_bench.READ for instant in decisions]
    lines["comp_swap"] = [(instant, bool(swap)) for instant, (_, swap) in zip(changes, states)]
    lines["det_chop"] = lines["comp_swap"]
    for bit in range(5):
        lines[f"trim{bit}"] = [(instant, bool(code >> bit & 1)) for instant, (code, _) in zip(changes, states)]
    lines["trim_fail"] = [(0.0, False)]
    return "\n".join(f"vpat_{name} {name}_a 0 pwl({pwl(points, vdd)})" for name, points in lines.items()), decisions


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def log_slope_tau(times, deviations, low, high):
    """Time constant of the deviation while its magnitude lies between low and high."""
    chosen = (np.abs(deviations) > low) & (np.abs(deviations) < high)
    if np.count_nonzero(chosen) < 3:
        return float("nan")
    slope = np.polyfit(times[chosen], np.log(np.abs(deviations[chosen])), 1)[0]
    return float(-1.0 / slope) if slope < 0 else float("inf")


def slow_tail(times, means, start):
    """Settled value, amplitude at the first mean after start and time constant of the tail after start."""
    chosen = times >= start
    if np.count_nonzero(chosen) < 10:
        raise MeasureError(f"too few window means after {start:g} s to fit a tail")
    x, y = times[chosen] * 1e9, means[chosen] * 1e3

    def model(t, settled, amplitude, tau):
        return settled + amplitude * np.exp(-t / tau)

    with warnings.catch_warnings():
        warnings.simplefilter("ignore", OptimizeWarning)
        try:
            (settled, amplitude, tau), covariance = curve_fit(model, x, y, p0=(y[-1], 2 * (y[0] - y[-1]), 40.0),
                                                              maxfev=20000)
        except RuntimeError as error:
            raise MeasureError(f"the tail fit failed: {error}") from None
    if not np.all(np.isfinite(covariance)):
        raise MeasureError("the tail is too small for its time constant to be fitted")
    if not 1.0 < tau < 1000.0:
        raise MeasureError(f"the tail fit gave a time constant of {tau:g} ns")
    # The tail is given where the fit starts: a fast decay fitted from there
    # extrapolates to an amplitude at time zero that means nothing
    at_start = amplitude * np.exp(-x[0] / tau) * 1e-3
    if not abs(at_start) >= FLAT:
        raise MeasureError(f"the fitted tail is {at_start * 1e6:.3g} uV where the fit starts, within the flat bound")
    spread = float(np.std(y - model(x, settled, amplitude, tau))) * 1e-3
    return settled * 1e-3, float(at_start), tau * 1e-9, spread


def flat_level(times, means, start, bound=FLAT):
    """Mean of the window means after start, which must all lie within bound of it."""
    chosen = times >= start
    if np.count_nonzero(chosen) < 10:
        raise MeasureError(f"too few window means after {start:g} s to take a level")
    values = means[chosen]
    level = float(np.mean(values))
    spread = float(np.max(np.abs(values - level)))
    if not spread <= bound:
        raise MeasureError(f"no tail could be fitted, and the means move by {spread:g} V about their level")
    return level, float(np.std(values - level))


def interval(wave, start, stop, label, fit_from, checks):
    """Window means of the detector from start to stop, against the settled value of the fitted tail."""
    time = wave["time"]
    detector = wave["v(det_p)"] - wave["v(det_n)"]
    period = iq_measure.ripple_period(time, wave["v(clk_ip)"], wave["v(clk_in)"], stop - 20e-9, stop)
    window = iq_bench.WINDOW_PERIODS * period
    count = int((stop - start) / window)
    means = iq_measure.window_means(time, detector, stop, period, window, count)
    ends = stop - window * np.arange(count - 1, -1, -1) - start
    try:
        settled, amplitude, tau, spread = slow_tail(ends, means, fit_from)
    except MeasureError:
        (settled, spread), amplitude, tau = flat_level(ends, means, fit_from), 0.0, float("nan")
    deviations = means - settled
    row = {"label": label, "period": period, "settled": settled, "tail": amplitude, "tau_tail": tau,
           "spread": spread, "start_deviation": float(deviations[0]),
           "peak": float(deviations[np.argmax(np.abs(deviations))]),
           "tau_fast": log_slope_tau(ends, deviations, 1e-3, 10e-3)}
    for band in BANDS:
        outside = np.nonzero(np.abs(deviations) > band)[0]
        row[band] = float(ends[outside[-1]]) if len(outside) else 0.0
    # The bench's estimate against the fitted deviation, at its own decision instants
    row["checks"] = []
    for after in checks:
        if window * iq_bench.WINDOWS <= after <= stop - start:
            estimate = iq_measure.settled_residual(time, detector, start + after, period, window,
                                                   iq_bench.WINDOWS, iq_bench.TAIL)
            actual = iq_measure.window_means(time, detector, start + after, period, window, 1)[0] - settled
            row["checks"].append((after, estimate, actual))
    return row


def figures(wave, vdd, decisions, stop, pattern):
    level = vdd / 2
    edges = iq_measure.clock_edges(wave["time"], wave["v(comp_clk)"], level, len(decisions))
    settle = iq_bench.SPACING - iq_bench.READ - iq_bench.GUARD
    results = [interval(wave, 0.0, edges[0] - iq_bench.GUARD, "start", START_FROM,
                        [instant - iq_bench.GUARD for instant in START_CHECKS])]
    bounds = list(edges) + [stop]
    states = [(16, 0)] + list(pattern)
    for index, edge in enumerate(edges):
        before, after = states[index], states[index + 1]
        label = f"{before[0]}/{before[1]} to {after[0]}/{after[1]}"
        results.append(interval(wave, edge + iq_bench.READ, bounds[index + 1] - iq_bench.GUARD, label, TAIL_FROM,
                                [settle + offset for offset in SPACING_CHECKS]))
    return results


def print_figures(options, results, cpu):
    print(f"corner = {options.corner}, seed = {options.seed}, start {options.order}, "
          f"first decision {options.first * 1e9:g} ns, hold {options.hold * 1e9:g} ns")
    print("Deviation of the detector from the settled value of its fitted tail, by window means over "
          f"{iq_bench.WINDOW_PERIODS} ripple periods; times from the code change (from power-up for the start).")
    print(f"Where no tail can be fitted and the means stay within {FLAT * 1e6:g} uV of their level, the tail is "
          "printed as zero with no time constant.")
    print(f"The tail is the fitted slow term at the first window mean from {TAIL_FROM * 1e9:g} ns after the change.")
    print()
    print("step            from (mV)  peak (mV)  settled (mV)  to 1 mV (ns)  to 0.3 mV  to 0.1 mV"
          "  tau 10..1 mV (ns)  tail (mV)  tail tau (ns)  fit rms (uV)")
    for row in results:
        print(f"{row['label']:<14}  {1e3 * row['start_deviation']:+9.3f}  {1e3 * row['peak']:+9.3f}"
              f"  {1e3 * row['settled']:+12.3f}  {1e9 * row[BANDS[0]]:12.2f}  {1e9 * row[BANDS[1]]:9.2f}"
              f"  {1e9 * row[BANDS[2]]:9.2f}  {1e9 * row['tau_fast']:17.2f}  {1e3 * row['tail']:+9.3f}"
              f"  {1e9 * row['tau_tail']:13.1f}  {1e6 * row['spread']:12.2f}")
    print()
    print(f"Bench residual (tail {iq_bench.TAIL * 1e9:g} ns, {iq_bench.WINDOWS} windows) against the fitted deviation,"
          f" about the first decision and a spacing of {iq_bench.SPACING * 1e9:g} ns")
    for row in results:
        for after, estimate, actual in row["checks"]:
            print(f"{row['label']:<14}  at {1e9 * after:6.1f} ns: residual {1e3 * estimate:+8.4f} mV,"
                  f" deviation {1e3 * actual:+8.4f} mV")
    print(f"ripple_period_ps = {1e12 * results[-1]['period']:.2f}")
    print(f"cpu_s = {cpu:.1f}")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def jumps(text):
    try:
        pattern = [tuple(int(part) for part in step.split("/")) for step in text.split(",")]
    except ValueError:
        raise SimulationError(f"jumps {text!r} are not CODE/SWAP pairs") from None
    if not pattern or any(len(step) != 2 or not 0 <= step[0] <= 31 or step[1] not in (0, 1) for step in pattern):
        raise SimulationError(f"jumps {text!r} are not CODE/SWAP pairs")
    return tuple(pattern)


def arguments():
    parser = argparse.ArgumentParser(description="detector settling in the iq deck after fixed trim jumps")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--order", choices=("natural", "forced"), default="natural")
    parser.add_argument("--first", type=float, default=FIRST)
    parser.add_argument("--hold", type=float, default=HOLD)
    parser.add_argument("--jumps", default=None, help="codes and swap levels after each decision, as 24/0,8/1")
    parser.add_argument("--folder", default=None)
    return parser.parse_args()


def main():
    options = arguments()
    folder = options.folder or ROOT / "build" / "iq_settling" / f"{options.corner}_{options.seed}_{options.order}"
    try:
        pattern = PATTERN if options.jumps is None else jumps(options.jumps)
        setup = Setup(folder, options.corner, seed=options.seed)
        vctrl = setup.vdd / 2
        common, cpu_common = iq_bench.running_common(setup, vctrl)
        controls, decisions = pattern_controls(setup.vdd, options.first, options.hold, pattern)
        stop = decisions[-1] + options.hold
        _, cpu = setup.run(iq_bench.deck(setup, controls, stop, options.order == "forced", vctrl, common), "iq")
        results = figures(load_wrdata(setup.folder / "wave.txt"), setup.vdd, decisions, stop, pattern)
    except (SimulationError, MeasureError) as error:
        print(f"iq_settling failed: {error}", file=sys.stderr)
        return 1
    print_figures(options, results, cpu + cpu_common)
    return 0


if __name__ == "__main__":
    sys.exit(main())
