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
    parser.add_argument("--collect", action="store_true",
                        help="run nothing and read the runs already in the folder; a missing run reads 'not run'")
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

def qvco_figures(text, vdd):
    """Compared figures from the printed output of the qvco bench."""
    figures, table = core.parse_figures(text)
    low, high = MARGIN, round(vdd - MARGIN, 4)
    band_low, band_high, overlap, lock_band, gain, start, amplitude, cpu = core.required(
        figures, ("band_low_ghz", "band_high_ghz", "overlap_steps", "lock_band", "gain_lock_mhz_per_v",
                  "start_ns", "amplitude_v", "cpu_s"))
    return {
        "band_low_ghz": band_low,
        "band_high_ghz": band_high,
        "overlap_steps": overlap,
        "step_7_8_pct": core.band_step_pct(table, 7, 8, low, high),
        "lock_band": lock_band,
        "gain_lock_mhz_per_v": gain,
        "start_ns": start,
        "amplitude_v": amplitude,
        "qvco_cpu_s": cpu,
    }


def iq_figures(text):
    """Compared figures from the printed output of one sample of the iq bench."""
    figures, _ = core.parse_figures(text)
    error, cpu = core.required(figures, ("error_untrimmed_deg", "cpu_s"))
    return {"error_untrimmed_deg": error, "iq_cpu_s": cpu}


def view_figures(qvco_text, iq_text, vdd):
    return {**qvco_figures(qvco_text, vdd), **iq_figures(iq_text)}


ROWS = (
    ("band_low_ghz", "band 0 at 0.30 V", "GHz", "{:.4f}"),
    ("band_high_ghz", "band 15 at VDD - 0.30 V", "GHz", "{:.4f}"),
    ("overlap_steps", "smallest band overlap", "step", "{:.4f}"),
    ("step_7_8_pct", "step from band 7 to 8", "% of centre", "{:.3f}"),
    ("lock_band", "band that holds 6.4 GHz", "", "{:.0f}"),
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
            value = results.get(view) or {}
            cells.append(form.format(value[key]) if key in value else "not run")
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
    statuses = {} if options.collect else run_all(jobs)

    results, notes = {}, []
    for view in VIEWS:
        if view not in views:
            results[view] = None
            notes.append(f"extracted: not run, {options.config} gives {core.CORE} "
                         + (f"the layout {layout}, which is missing" if layout else "no layout"))
            continue
        results[view] = {}
        try:
            text = bench_log(folder / view / "qvco", "qvco").read_text(errors="replace")
            results[view].update(qvco_figures(text, vdd))
        except (OSError, measure.MeasureError) as error:
            notes.append(f"{view}, qvco: {error}")
        try:
            text = bench_log(folder / view / "iq", "iq", f"{options.corner}_sample_1").read_text(errors="replace")
            results[view].update(iq_figures(text))
        except (OSError, measure.MeasureError) as error:
            notes.append(f"{view}, iq: {error}")
        for bench in ("qvco", "iq"):
            if statuses.get((view, bench), 0) != 0:
                notes.append(f"{view}: signoff sim {bench} exited {statuses[view, bench]}, "
                             f"see {folder / view / bench}.txt")

    how = (f"benches/core_compare.py --collect, from the runs in {folder.relative_to(ROOT)}" if options.collect
           else f"make core-compare CORNER={options.corner}")
    lines = [f"# {how}: signoff sim {options.config} qvco and iq "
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
