#!/usr/bin/env python3
# ==============================================================================
# benches/crossing_table.py    crossing records against the specification's rows
# ==============================================================================

import argparse
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ricq.measure import MeasureError, printed_number as number  # noqa: E402
from ricq.spice import ROOT  # noqa: E402

CROSSINGS = ("ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs")
BLOCKS = ("pfd", "cp", "bias", "buf", "iqdet", "comp", "divider", "qvco")
RATIO = 32
FILTER_RC_S = 10e3 * 56e-12
PUMP_R_V = 320e-6 * 10e3

FIRST_LINE = re.compile(r"^# (?P<command>benches/\S+\.py.*?)\s*\((?P<view>[^()]*)\), exit status (?P<status>\d+)\s*$")
FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_][\w\[\].+-]*)\s*=\s*(?P<value>\S.*?)\s*$")
CPU_LINE = re.compile(r"^# CPU of the run: (?P<seconds>[0-9.]+) s")


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_record(path):
    """Command, view, exit status, figures and CPU seconds of one crossing record."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no record {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    head = FIRST_LINE.match(lines[0])
    if not head:
        raise MeasureError(f"{path}: first line does not name a bench, its view and its exit status")
    figures = {}
    cpu_total = None
    for line in lines[1:]:
        found = CPU_LINE.match(line)
        if found:
            cpu_total = float(found["seconds"])
            continue
        found = FIGURE_LINE.match(line)
        if found:
            figures[found["name"]] = found["value"]
    cpu = cpu_total
    if cpu is None and "cpu_s" in figures:
        cpu = number(figures, "cpu_s")
    return {"command": head["command"], "view": head["view"], "status": int(head["status"]),
            "figures": figures, "cpu_s": cpu, "cpu_whole_run": cpu_total is not None}


# ------------------------------------------------------------------------------
# Figures compared with a row
# ------------------------------------------------------------------------------

def count_error(figures):
    """Largest difference from 32 of any feedback period's input cycle count."""
    counts = []
    for name, value in figures.items():
        if re.fullmatch(r"count_\d+_mhz", name):
            try:
                counts += [int(count) for count in value.split()]
            except ValueError:
                raise MeasureError(f"{name} reads {value!r}") from None
    if not counts:
        raise MeasureError("no count_*_mhz figure")
    return max(abs(count - RATIO) for count in counts)


def duty_worst(figures):
    """Duty cycle of the two buffers farthest from 50 %."""
    values = [number(figures, name) for name in ("duty_i_pct", "duty_q_pct")]
    return max(values, key=lambda value: abs(value - 50.0))


def filter_rc_ratio(figures):
    return number(figures, "filter_r_ohm") * number(figures, "filter_c1_pf") * 1e-12 / FILTER_RC_S


def pump_r_ratio(figures):
    """Mean of UP and DN at 0.6 V times the filter's R, against 320 uA times 10 kOhm."""
    pump = (number(figures, "up_ua[0.60]") + number(figures, "dn_ua[0.60]")) / 2 * 1e-6
    return pump * number(figures, "filter_r_ohm") / PUMP_R_V


def plain(name):
    return lambda figures: number(figures, name)


# Each check: block, row, figure label, how the figure is read, and where the
# limit comes from. A row of None takes its limit from the plan's budget given.
CHECKS = (
    ("qvco",    "band_low",          "band_low_ghz",        plain("band_low_ghz"),        None),
    ("qvco",    "band_high",         "band_high_ghz",       plain("band_high_ghz"),       None),
    ("qvco",    "qvco_start",        "start_ns",            plain("start_ns"),            None),
    ("qvco",    "quadrature_start",  "reverse_start_deg",   plain("reverse_start_deg"),   None),
    ("divider", "lock_count",        "count error",         count_error,                  None),
    ("buf",     "duty_cycle",        "duty worst pct",      duty_worst,                   None),
    ("buf",     "quadrature_order",  "i_to_q_deg",          plain("i_to_q_deg"),          None),
    ("cp",      "bandwidth",         "R x C1 / 560 ns",     filter_rc_ratio,
     {"min": 0.81, "max": 1.21, "source": "plan, loop budget"}),
    ("cp",      "bandwidth",         "Icp x R / 3.2 V",     pump_r_ratio,
     {"min": 0.65, "max": 1.35, "source": "plan, loop budget with Kvco"}),
    ("comp",    "iq_error",          "wrong_decisions",     plain("wrong_decisions"),
     {"max": 0, "source": "bench, +-0.5 mV decided right"}),
    ("iqdet",   None,                "gain_mv_per_deg",     plain("gain_mv_per_deg"),
     {"min": 0.0, "source": "bench, detector gain positive"}),
    ("pfd",     "lock",              "pump balance, ps",    plain("loop_drivers_pump_balance_ps[0.50]"), None),
    ("pfd",     None,                "gain_ps_per_ps",      plain("gain_ps_per_ps"),
     {"source": "no limit, printed"}),
    ("bias",    None,                "vvar_replica_ua",     plain("vvar_replica_ua"),
     {"min": 1.0, "source": "bench, vvar replica conducting"}),
    ("bias",    None,                "reference_ua",        plain("reference_ua"),
     {"source": "no limit, printed"}),
)


def locked_rows(path):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    return {row["name"]: row for row in limits.get("spec", [])}


def limit_of(row, budget, rows):
    if budget is not None:
        return budget.get("min"), budget.get("max"), budget["source"]
    if row not in rows:
        raise MeasureError(f"the specification has no row {row}")
    return rows[row].get("min"), rows[row].get("max"), "specification"


def verdict(value, low, high):
    if low is None and high is None:
        return "printed"
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return "-"


def table(results, limits_path):
    """Rows of block, crossing, row, figure, value, limit, verdict, CPU s, limit source."""
    rows = locked_rows(limits_path)
    lines = []
    for crossing in CROSSINGS:
        for block, row, label, read, budget in CHECKS:
            low, high, source = limit_of(row, budget, rows)
            record_path = pathlib.Path(results) / f"{block}_{crossing}.txt"
            try:
                record = read_record(record_path)
            except MeasureError as error:
                lines.append((block, crossing, row or "-", label, "none", limit_text(low, high),
                              f"failed ({error})", "-", source))
                continue
            cpu = "-" if record["cpu_s"] is None else f"{record['cpu_s']:.0f}"
            try:
                value = read(record["figures"])
            except MeasureError as error:
                lines.append((block, crossing, row or "-", label, "none", limit_text(low, high),
                              f"failed, exit status {record['status']} ({error})", cpu, source))
                continue
            state = verdict(value, low, high)
            if record["status"] != 0:
                state = f"failed, exit status {record['status']}"
            lines.append((block, crossing, row or "-", label, f"{value:.4g}", limit_text(low, high), state, cpu,
                          source))
    return lines


def main():
    parser = argparse.ArgumentParser(description="crossing records against the specification's rows")
    parser.add_argument("--results", default=str(ROOT / "doc" / "results"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "ricq.limits.toml"))
    options = parser.parse_args()

    lines = table(options.results, options.limits)
    heading = ("block", "crossing", "row", "figure", "value", "limit", "verdict", "cpu_s", "limit from")
    widths = [max(len(str(line[column])) for line in lines + [heading]) for column in range(len(heading))]
    for line in [heading] + lines:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    bad = [line for line in lines if line[6] not in ("met", "printed")]
    print(f"{len(lines)} rows, {len(bad)} missed or failed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
