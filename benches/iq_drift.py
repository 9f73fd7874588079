#!/usr/bin/env python3
# ==============================================================================
# benches/iq_drift.py    I/Q error drift from -40 C to 125 C at one code
# ==============================================================================

import argparse
import os
import pathlib
import re
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ricq.measure import MeasureError, printed_number  # noqa: E402

BENCH = ROOT / "benches" / "iq_bench.py"

CORNER = "tt"
VDD = 1.2
COLD = -40.0
HOT = 125.0

# Wall time of a clean run of each kind at tt on the extracted core, two at a
# time on a shared machine, and the factor that makes its time-out
CLEAN_WALL = {"trim": 775.0, "held": 575.0, "listing": 1.0}
TIMEOUT_FACTOR = 3

# A main run whose frequency is further than this from 6.4 GHz is not locked
FREQUENCY_LIMIT = 2e-3


class DriftError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S.*?)\s*$")


def parse_figures(text):
    """The NAME = VALUE lines of a bench's output; a name given twice is refused."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise DriftError(f"{name} is printed twice")
        figures[name] = value
    if not figures:
        raise DriftError("the output holds no figures")
    return figures


def number(figures, name):
    try:
        return printed_number(figures, name)
    except MeasureError as error:
        raise DriftError(str(error)) from None


def integer(figures, name):
    value = number(figures, name)
    if value != int(value):
        raise DriftError(f"{name} = {figures[name]} is not a whole number")
    return int(value)


def reading(text, held):
    """Figures of one bench run, a trim (held False) or a read at a held code."""
    figures = parse_figures(text)
    view = figures.get("core_view")
    if view != "extracted":
        raise DriftError(f"the run simulated core view {view!r}, not the extracted core")
    result = {
        "seed": integer(figures, "seed"),
        "temp": number(figures, "temp_c"),
        "vdd": number(figures, "vdd_v"),
        "vctrl": number(figures, "vctrl_v"),
        "frequency": number(figures, "frequency_ghz") * 1e9,
        "duty": number(figures, "duty_pct"),
        "cpu": number(figures, "cpu_s"),
    }
    if held:
        result["code"] = integer(figures, "code_held")
        result["error"] = number(figures, "error_held_deg")
    else:
        result["code"] = integer(figures, "code_loaded")
        result["error"] = number(figures, "error_trimmed_deg")
        result["untrimmed"] = number(figures, "error_untrimmed_deg")
        result["step"] = number(figures, "trim_step_deg")
        result["failed"] = bool(integer(figures, "trim_failed"))
    return result


# ------------------------------------------------------------------------------
# Mismatch die
# ------------------------------------------------------------------------------

DEVICE = re.compile(r"^\s*\d+ : ([nrc]\.\S+.*?)\s*$")
LISTING = "mismatch_listing.txt"


def listing_deck(text):
    """The run's own deck with its control block replaced by the expanded listing.

    The listing goes to a file, because ngspice cuts long lines that it
    prints and so drops the mismatch parameters at their ends.
    """
    head, found, _ = text.partition("\n.control\n")
    if not found:
        raise DriftError("the deck has no control block")
    return head + f"\n.control\nlisting e > {LISTING}\nquit\n.endc\n.end\n"


def device_lines(text):
    """Expanded instance lines of every device, which carry the mismatch that the kit drew for it."""
    lines = [match.group(1) for match in map(DEVICE.match, text.splitlines()) if match]
    transistors = [line for line in lines if ".nsg13_lv_" in line.split()[0]]
    if not transistors:
        raise DriftError("the listing holds no kit transistor")
    for line in transistors:
        if "delvto=" not in line or "factuo=" not in line:
            raise DriftError(f"{line.split()[0]} carries no threshold or mobility mismatch in the listing")
    return lines


def same_die(first, second):
    """Number of device lines, which must agree one for one between two listings."""
    first, second = device_lines(first), device_lines(second)
    if len(first) != len(second):
        raise DriftError(f"the listings hold {len(first)} and {len(second)} device lines")
    for left, right in zip(first, second):
        if left != right:
            raise DriftError(f"the listings differ at {left.split()[0]}")
    return len(first)


def listing(folder, deck):
    """Expanded listing of a deck that ran in folder, through ngspice with the folder's start-up file."""
    folder = pathlib.Path(folder)
    source = folder / deck
    if not source.is_file():
        raise DriftError(f"{source} does not exist")
    (folder / "mismatch.sp").write_text(listing_deck(source.read_text()))
    (folder / LISTING).unlink(missing_ok=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    status, _ = run_process(["ngspice", "-b", "mismatch.sp"], folder / "mismatch.log",
                            TIMEOUT_FACTOR * CLEAN_WALL["listing"], cwd=folder, env=env)
    if status != 0 or not (folder / LISTING).is_file():
        raise DriftError(f"ngspice exited {status} on {folder / 'mismatch.sp'} and wrote no listing")
    return (folder / LISTING).read_text(errors="replace")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_process(command, log, timeout, **options):
    """Exit status and wall seconds; the process group is killed at the time-out, which fails."""
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, start_new_session=True,
                                   **options)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise DriftError(f"{shown(command)} timed out after {timeout:g} s") from None
    return status, time.monotonic() - start


def shown(command):
    """A command as text, with paths inside the tree made relative to it."""
    words = []
    for word in map(str, command):
        path = pathlib.Path(word)
        if path.is_absolute() and path.is_relative_to(ROOT):
            word = str(path.relative_to(ROOT))
        words.append(word)
    return " ".join(words)


def bench_command(seed, temperature, folder, code=None):
    command = [sys.executable, str(BENCH), "--corner", CORNER, "--seed", str(seed), "--temp", f"{temperature:g}",
               "--vdd", f"{VDD:g}", "--lock-vctrl", "--folder", str(folder)]
    if code is not None:
        command += ["--hold-code", str(code)]
    return command


class Runner:
    """Bench runs, at most jobs at a time, each in its own folder under root."""

    def __init__(self, root, jobs):
        self.root = pathlib.Path(root).resolve()
        self.slots = threading.Semaphore(jobs)
        self.outputs = {}

    def bench(self, seed, name, temperature, code=None):
        folder = self.root / f"seed{seed}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        command = bench_command(seed, temperature, folder, code)
        kind = "trim" if code is None else "held"
        log = folder / "output.txt"
        with self.slots:
            try:
                status, wall = run_process(command, log, TIMEOUT_FACTOR * CLEAN_WALL[kind])
            except DriftError:
                self.outputs[seed, name] = (command, "none, timed out", log.read_text(errors="replace"))
                raise
        text = log.read_text(errors="replace")
        self.outputs[seed, name] = (command, status, text)
        if status != 0:
            raise DriftError(f"seed {seed} {name}: the bench exited {status}, see {shown([log])}")
        result = reading(text, code is not None)
        if result["seed"] != seed or result["temp"] != temperature:
            raise DriftError(f"seed {seed} {name}: the run was seed {result['seed']} at {result['temp']:g} C")
        if code is not None and result["code"] != code:
            raise DriftError(f"seed {seed} {name}: code {result['code']} was held, not {code}")
        result.update({"wall": wall, "folder": folder})
        return result

    def seed(self, seed):
        """Trim cold, then read the loaded code cold and hot, and compare the dies of the three decks."""
        trim = self.bench(seed, "trim_cold", COLD)
        with ThreadPoolExecutor(2) as pool:
            cold = pool.submit(self.bench, seed, "held_cold", COLD, trim["code"])
            hot = pool.submit(self.bench, seed, "held_hot", HOT, trim["code"])
            cold, hot = cold.result(), hot.result()
        with self.slots:
            reference = listing(trim["folder"], "iq.sp")
            lines = min(same_die(reference, listing(run["folder"], "held.sp")) for run in (cold, hot))
        return {"seed": seed, "trim": trim, "cold": cold, "hot": hot, "lines": lines}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise DriftError("no values")
    return max(values, key=abs)


def drift_rows(seeds):
    rows = []
    for entry in seeds:
        trim, cold, hot = entry["trim"], entry["cold"], entry["hot"]
        if not trim["step"] < 0:
            raise DriftError(f"seed {entry['seed']}: the trim step {trim['step']} deg is not negative")
        drift = hot["error"] - trim["error"]
        rows.append({
            "seed": entry["seed"], "code": trim["code"], "step": trim["step"], "failed": trim["failed"],
            "trimmed": trim["error"], "cold": cold["error"], "hot": hot["error"],
            "drift": drift, "steps": drift / abs(trim["step"]), "check": cold["error"] - trim["error"],
            "held_drift": hot["error"] - cold["error"],
            "duty_cold": trim["duty"], "duty_hot": hot["duty"],
        })
    return rows


def summary(rows):
    if not rows:
        raise DriftError("no seeds")
    drifts = [row["drift"] for row in rows]
    largest = worst(drifts)
    at = rows[drifts.index(largest)]
    steps = [abs(row["step"]) for row in rows]
    return {
        "worst": largest, "worst_seed": at["seed"], "worst_steps": largest / abs(at["step"]),
        "mean": sum(drifts) / len(drifts), "mean_abs": sum(map(abs, drifts)) / len(drifts),
        "step_low": min(steps), "step_high": max(steps),
        "check": worst(row["check"] for row in rows),
        "held_worst": worst(row["held_drift"] for row in rows),
        "held_mean": sum(row["held_drift"] for row in rows) / len(rows),
    }


def frequency_misses(seeds, target=6.4e9):
    misses = []
    for entry in seeds:
        for name in ("trim", "cold", "hot"):
            run = entry[name]
            if abs(run["frequency"] / target - 1) > FREQUENCY_LIMIT:
                misses.append(f"seed {entry['seed']} {name} ran at {run['frequency'] / 1e9:.5f} GHz")
    return misses


def report(seeds, rows, figures):
    lines = [
        f"Drift of the I/Q error at {CORNER} devices and {VDD:g} V: both searches at {COLD:g} C, then the loaded "
        f"code held at {COLD:g} C and at {HOT:g} C.",
        "Each run holds band 8 and the vctrl at which that band runs at 6.4 GHz at the run's temperature.",
        "Errors are Q after I at the buffer outputs less 90 deg, over the bench's reading window before its stop.",
        "The drift is the held error at 125 C less the trimmed error at -40 C, and the check is the held error at "
        "-40 C less the trimmed one.",
        "The held drift is the held error at 125 C less the held error at -40 C, both read the same way.",
        "The step is the slope of the delay over the codes that the searches tried at -40 C.",
        "",
        "seed  code  step (deg)  trimmed -40 C  held -40 C  held 125 C  drift (deg)  drift (steps)  check (deg)"
        "  held drift (deg)  duty -40 C  duty 125 C",
    ]
    for row in rows:
        flag = "  trim failed" if row["failed"] else ""
        lines.append(f"{row['seed']:4d}  {row['code']:4d}  {row['step']:10.4f}  {row['trimmed']:+13.3f}"
                     f"  {row['cold']:+10.3f}  {row['hot']:+10.3f}  {row['drift']:+11.3f}  {row['steps']:+13.2f}"
                     f"  {row['check']:+11.3f}  {row['held_drift']:+16.3f}  {row['duty_cold']:10.3f}"
                     f"  {row['duty_hot']:10.3f}{flag}")
    lines += ["", "seed  run        temp (C)  vctrl (V)  frequency (GHz)  CPU (s)  wall (s)  device lines"]
    for entry in seeds:
        for name, label in (("trim", "trim"), ("cold", "held cold"), ("hot", "held hot")):
            run = entry[name]
            lines.append(f"{entry['seed']:4d}  {label:<9}  {run['temp']:8g}  {run['vctrl']:9.4f}"
                         f"  {run['frequency'] / 1e9:15.5f}  {run['cpu']:7.1f}  {run['wall']:8.1f}"
                         f"  {entry['lines']:12d}")
    lines += [
        "",
        "Device lines are the expanded instance lines of every device in ngspice's listing, with the mismatch that "
        "the kit drew for each, and they agreed one for one between the three decks of each seed.",
        "",
        f"drift_worst_deg    = {figures['worst']:+.3f}",
        f"drift_worst_seed   = {figures['worst_seed']}",
        f"drift_worst_steps  = {figures['worst_steps']:+.2f}",
        f"drift_mean_deg     = {figures['mean']:+.3f}",
        f"drift_mean_abs_deg = {figures['mean_abs']:.3f}",
        f"step_deg           = {figures['step_low']:.4f} to {figures['step_high']:.4f}",
        f"held_check_deg     = {figures['check']:+.3f}",
        f"held_drift_worst_deg = {figures['held_worst']:+.3f}",
        f"held_drift_mean_deg  = {figures['held_mean']:+.3f}",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="I/Q error drift over temperature at the trimmed code")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(range(1, 9)))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "iq_drift"))
    return parser.parse_args()


def main():
    options = arguments()
    if options.jobs < 1 or len(set(options.seeds)) != len(options.seeds):
        print("iq_drift: jobs must be positive and seeds distinct", file=sys.stderr)
        return 1
    if not os.environ.get("RICQ_CORE_NETLIST"):
        print("iq_drift: RICQ_CORE_NETLIST must name the extracted core", file=sys.stderr)
        return 1
    runner = Runner(options.folder, options.jobs)
    print(f"seeds {' '.join(map(str, options.seeds))}, {options.jobs} runs at a time, time-outs "
          + ", ".join(f"{kind} {TIMEOUT_FACTOR * wall:g} s" for kind, wall in CLEAN_WALL.items()))
    sys.stdout.flush()

    results, failures = [], []
    with ThreadPoolExecutor(len(options.seeds)) as pool:
        jobs = {seed: pool.submit(runner.seed, seed) for seed in options.seeds}
        for seed, job in jobs.items():
            try:
                results.append(job.result())
            except (DriftError, OSError) as error:
                failures.append(f"seed {seed}: {error}")

    status = 0
    if results:
        rows = drift_rows(results)
        print(report(results, rows, summary(rows)))
        misses = frequency_misses(results)
        for miss in misses:
            print(f"iq_drift: {miss}, more than {FREQUENCY_LIMIT:.1%} from 6.4 GHz")
        if misses or any(row["failed"] for row in rows):
            status = 1
    for failure in failures:
        print(f"iq_drift failed: {failure}")
        status = 1

    print("\nEach run's own output follows.")
    for (seed, name), (command, code, text) in sorted(runner.outputs.items()):
        print(f"\n## seed {seed}, {name}: {shown(command[1:])}, exit status {code}")
        print(text.rstrip())
    return status


if __name__ == "__main__":
    sys.exit(main())
