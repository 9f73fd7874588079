#!/usr/bin/env python3
# ==============================================================================
# benches/core_compare.py    QVCO figures, extracted core against schematic
# ==============================================================================

import argparse
import pathlib
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq import core, measure  # noqa: E402
from ricq.spice import ROOT, corners  # noqa: E402

MARGIN = 0.30
VIEWS = ("schematic", "extracted")
PROCESSES = {"qvco": 2, "iq": 2}
LIMIT = 2


def arguments():
    parser = argparse.ArgumentParser(description="QVCO and iq bench figures on the extracted and the schematic core")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", default="signoff/ricq.toml")
    parser.add_argument("--folder", help="run folders (default build/core_compare/CORNER)")
    parser.add_argument("--output", help="result file (default doc/results/core_compare_CORNER.txt)")
    return parser.parse_args()


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def core_layout(config):
    """Layout of the core in a configuration, or None when the core has none."""
    with open(ROOT / config, "rb") as handle:
        table = tomllib.load(handle)
    for cell in table.get("cell", []):
        if cell.get("name") == core.CORE:
            return cell.get("layout") or None
    raise measure.MeasureError(f"{config} lists no cell {core.CORE}")


def command(config, bench, corner, view, folder):
    """signoff sim of one bench on one view.

    signoff runs no single sample, so the iq bench runs two side by side and
    sample 1 (seed 1) is read.
    """
    words = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder)]
    words += ["-j", "2", "--samples", "2"] if bench == "iq" else ["-j", "1"]
    if view == "schematic":
        words.append("--schematic")
    return words


def bench_log(folder, bench, run="*"):
    """The one command log of a bench's run under signoff, or of one of its samples."""
    logs = sorted(pathlib.Path(folder).glob(f"spec/{bench}/{run}/command.log"))
    if len(logs) != 1:
        raise measure.MeasureError(f"{len(logs)} command logs of {bench} under {folder}")
    return logs[0]


def run_all(jobs):
    """Run (key, words, processes) jobs, at most LIMIT ngspice processes at once.

    Returns {key: exit status}.
    """
    waiting = list(jobs)
    running, statuses = [], {}
    while waiting or running:
        used = sum(processes for _, _, processes in running)
        while waiting and used + waiting[0][2] <= LIMIT:
            key, words, processes = waiting.pop(0)
            log = open(pathlib.Path(words[words.index("--out") + 1]).with_suffix(".txt"), "w")
            running.append((key, subprocess.Popen(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT),
                            processes))
            used += processes
        key, process, _ = running.pop(0)
        statuses[key] = process.wait()
    return statuses


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def view_figures(qvco_text, iq_text, vdd):
    """Compared figures from the printed output of the qvco and iq benches."""
    figures, table = core.parse_figures(qvco_text)
    low, high = MARGIN, round(vdd - MARGIN, 4)
    band_low, band_high, overlap, gain, start, amplitude = core.required(
        figures, ("band_low_ghz", "band_high_ghz", "overlap_steps", "gain_lock_mhz_per_v",
                  "start_ns", "amplitude_v"))
    iq_figures, _ = core.parse_figures(iq_text)
    (error,) = core.required(iq_figures, ("error_untrimmed_deg",))
    return {
        "band_low_ghz": band_low,
        "band_high_ghz": band_high,
        "overlap_steps": overlap,
        "step_7_8_pct": core.band_step_pct(table, 7, 8, low, high),
        "gain_lock_mhz_per_v": gain,
        "start_ns": start,
        "amplitude_v": amplitude,
        "error_untrimmed_deg": error,
        "qvco_cpu_s": core.required(figures, ("cpu_s",))[0],
        "iq_cpu_s": core.required(iq_figures, ("cpu_s",))[0],
    }


ROWS = (
    ("band_low_ghz", "band 0 at 0.30 V", "GHz", "{:.4f}"),
    ("band_high_ghz", "band 15 at VDD - 0.30 V", "GHz", "{:.4f}"),
    ("overlap_steps", "smallest band overlap", "step", "{:.4f}"),
    ("step_7_8_pct", "step from band 7 to 8", "% of centre", "{:.3f}"),
    ("gain_lock_mhz_per_v", "gain at the locked vctrl", "MHz/V", "{:.1f}"),
    ("start_ns", "start-up from a 1 mV kick", "ns", "{:.3f}"),
    ("amplitude_v", "settled amplitude, I tank", "V", "{:.4f}"),
    ("error_untrimmed_deg", "untrimmed I/Q error, seed 1", "deg", "{:.3f}"),
    ("qvco_cpu_s", "qvco bench CPU", "s", "{:.0f}"),
    ("iq_cpu_s", "iq bench CPU", "s", "{:.0f}"),
)


def table_text(results):
    """Side-by-side rows; a view that did not run gives its reason in its column."""
    lines = [f"{'figure':<30} {'unit':<12} {'schematic':>12} {'extracted':>12}"]
    for key, label, unit, form in ROWS:
        cells = []
        for view in VIEWS:
            value = results.get(view)
            cells.append(form.format(value[key]) if isinstance(value, dict) else "not run")
        lines.append(f"{label:<30} {unit:<12} {cells[0]:>12} {cells[1]:>12}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def main():
    options = arguments()
    folder = pathlib.Path(options.folder or ROOT / "build" / "core_compare" / options.corner).resolve()
    output = pathlib.Path(options.output or ROOT / "doc" / "results" / f"core_compare_{options.corner}.txt")
    vdd = float(corners()[options.corner]["vdd"])
    folder.mkdir(parents=True, exist_ok=True)

    layout = core_layout(options.config)
    views = VIEWS if layout and (ROOT / layout).is_file() else ("schematic",)
    jobs = [((view, bench), command(options.config, bench, options.corner, view, folder / view / bench),
             PROCESSES[bench])
            for bench in ("qvco", "iq") for view in views]
    for (view, bench), words, _ in jobs:
        (folder / view).mkdir(parents=True, exist_ok=True)
    statuses = run_all(jobs)

    results, notes = {}, []
    for view in VIEWS:
        if view not in views:
            results[view] = None
            notes.append(f"extracted: not run, {options.config} gives {core.CORE} "
                         + (f"the layout {layout}, which is missing" if layout else "no layout"))
            continue
        try:
            texts = {"qvco": bench_log(folder / view / "qvco", "qvco").read_text(errors="replace"),
                     "iq": bench_log(folder / view / "iq", "iq", f"{options.corner}_sample_1").read_text(errors="replace")}
            results[view] = view_figures(texts["qvco"], texts["iq"], vdd)
        except (OSError, measure.MeasureError) as error:
            results[view] = None
            notes.append(f"{view}: {error}")
        for bench in ("qvco", "iq"):
            if statuses[view, bench] != 0:
                notes.append(f"{view}: signoff sim {bench} exited {statuses[view, bench]}, "
                             f"see {folder / view / bench}.txt")

    lines = [f"# make core-compare CORNER={options.corner}: signoff sim {options.config} qvco and iq "
             f"(sample 1 of --samples 2, seed 1) --corner {options.corner}, with --schematic (schematic) and without (extracted)"]
    text = "\n".join(lines) + "\n\n" + table_text(results)
    if notes:
        text += "\n" + "\n".join(notes) + "\n"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(text, end="")
    return 1 if notes else 0


if __name__ == "__main__":
    sys.exit(main())
