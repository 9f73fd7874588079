#!/usr/bin/env python3
# ==============================================================================
# benches/flow_bench.py    routed sequencer's slack, routing and area
# ==============================================================================

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
ROUTE_LOG = pathlib.Path("logs") / "ihp-sg13g2" / "ricq_logic" / "base" / "5_2_route.log"
TIMEOUT_S = 3600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner reports
# ------------------------------------------------------------------------------

# Each key's line must match its pattern exactly once
REPORT_LINES = {
    "corner":        r"corner (\w+)",
    "setup_slack":   rf"worst slack max ({NUMBER})",
    "hold_slack":    rf"worst slack min ({NUMBER})",
    "setup_tns":     rf"tns max ({NUMBER})",
    "hold_tns":      rf"tns min ({NUMBER})",
    "cells":         r"cells (\d+)",
    "cell_area_um2": rf"cell_area_um2 ({NUMBER})",
    "core_area_um2": rf"core_area_um2 ({NUMBER})",
}
REPORT_STARTS = {
    "corner": "corner", "setup_slack": "worst slack max", "hold_slack": "worst slack min",
    "setup_tns": "tns max", "hold_tns": "tns min", "cells": "cells",
    "cell_area_um2": "cell_area_um2", "core_area_um2": "core_area_um2",
}


def parse_corner(text):
    """Reads one corner's timing report into a dict of its figures."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if "unconstrained endpoint" in line or "missing set_input_delay" in line:
            raise BenchError(f"the corner's timing is incomplete: {line}")
        for key, start in REPORT_STARTS.items():
            if not line.startswith(start + " "):
                continue
            match = re.fullmatch(REPORT_LINES[key], line)
            if match is None:
                raise BenchError(f"unparsed line in the timing report: {line!r}")
            if key in found:
                raise BenchError(f"the timing report gives {start!r} twice")
            found[key] = match.group(1)
    missing = sorted(set(REPORT_LINES) - set(found))
    if missing:
        raise BenchError(f"the timing report lacks {', '.join(missing)}")

    figures = {"corner": found.pop("corner"), "cells": int(found.pop("cells"))}
    figures.update({key: float(value) for key, value in found.items()})
    return figures


def worst_over_corners(reports):
    """Worst setup and hold slack over the corners, each corner exactly once."""
    names = [report["corner"] for report in reports]
    if sorted(names) != sorted(CORNERS):
        raise BenchError(f"corners timed: {', '.join(names) or 'none'}; expected {', '.join(CORNERS)}")
    setup = min(reports, key=lambda report: report["setup_slack"])
    hold = min(reports, key=lambda report: report["hold_slack"])
    return setup["setup_slack"], setup["corner"], hold["hold_slack"], hold["corner"]


# ------------------------------------------------------------------------------
# Derate as timed
# ------------------------------------------------------------------------------

def parse_derate(text):
    """Smallest derate in per cent over cell and net delays, early and late."""
    factors = {}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        try:
            factor = float(words[-1])
        except ValueError:
            raise BenchError(f"unparsed derate: {line!r}") from None
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words] or ["cell_delay", "net_delay"]
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        if len(sides) != 1:
            raise BenchError(f"derate without one of -early and -late: {line!r}")
        for kind in kinds:
            factors.setdefault((kind, sides[0]), []).append(factor)

    expected = {(kind, side) for kind in ("cell_delay", "net_delay") for side in ("early", "late")}
    missing = sorted(expected - set(factors))
    if missing:
        raise BenchError(f"no derate on {', '.join(' '.join(pair) for pair in missing)}")
    margins = []
    for (kind, side), values in factors.items():
        margins += [(1.0 - value) if side == "early" else (value - 1.0) for value in values]
    return 100.0 * min(margins)


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def parse_violations(text):
    """The detailed router's last count of violations."""
    found = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.MULTILINE)
    if not found:
        raise BenchError("the detailed router's log gives no count of violations")
    if not found[-1].isdigit():
        raise BenchError(f"unparsed count of violations: {found[-1]!r}")
    if "DRT-0198" not in text and "Complete detail routing" not in text:
        raise BenchError("the detailed router's log does not show the routing finished")
    return int(found[-1])


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise BenchError(f"missing report: {path}")
    return path.read_text(errors="replace")


def read_run(folder):
    reports = [parse_corner(read_text(folder / "timing" / f"{corner}.rpt")) for corner in CORNERS]
    setup, setup_corner, hold, hold_corner = worst_over_corners(reports)
    derate = min(parse_derate(read_text(folder / "timing" / f"{corner}.sdc")) for corner in CORNERS)
    violations = parse_violations(read_text(folder / ROUTE_LOG))
    return {
        "reports": reports,
        "setup": setup, "setup_corner": setup_corner,
        "hold": hold, "hold_corner": hold_corner,
        "derate": derate,
        "violations": violations,
    }


def run_flow():
    environment = dict(os.environ, RICQ_FLOW_WORK=str(WORK))
    if not environment.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME does not name the OpenROAD flow")
    ran = subprocess.run(["bash", str(SCRIPT)], env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
    if ran.returncode != 0:
        raise BenchError(f"flow/run.sh exited with {ran.returncode}:\n{ran.stderr.strip()}")
    return WORK


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=pathlib.Path, help="read a finished run instead of running the flow")
    arguments = parser.parse_args()

    try:
        folder = arguments.folder.resolve() if arguments.folder else run_flow()
        run = read_run(folder)
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"flow bench could not run: {error}", file=sys.stderr)
        return 1

    for report in run["reports"]:
        corner = report["corner"]
        print(f"setup_slack_{corner}_ns = {report['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns  = {report['hold_slack']:.4f}")
        print(f"setup_tns_{corner}_ns   = {report['setup_tns']:.4f}")
        print(f"hold_tns_{corner}_ns    = {report['hold_tns']:.4f}")
    routed = run["reports"][0]
    print(f"setup_slack_ns   = {run['setup']:.4f}")
    print(f"hold_slack_ns    = {run['hold']:.4f}")
    print(f"route_violations = {run['violations']}")
    print(f"derate_pct       = {run['derate']:.1f}")
    print(f"cells            = {routed['cells']}")
    print(f"area_um2         = {routed['cell_area_um2']:.1f}")
    print(f"core_area_um2    = {routed['core_area_um2']:.1f}")
    print(f"utilisation_pct  = {100.0 * routed['cell_area_um2'] / routed['core_area_um2']:.1f}")
    print(f"cpu_s            = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
