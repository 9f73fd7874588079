#!/usr/bin/env python3
# ==============================================================================
# benches/logic_bench.py    sequencer cases and reset test on Icarus
# ==============================================================================

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("ricq_sync.sv", "ricq_fb_count.sv", "ricq_logic.sv")]
TESTS = ROOT / "tests" / "logic"
TOP = "ricq_logic"
TIMEOUT_S = 1800


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# cocotb cases
# ------------------------------------------------------------------------------

def build(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=folder, timescale=("1ns", "1fs"), always=True,
                 log_file=folder / "build.log")
    return runner


def run_cases(runner, folder, module, extra_env=None, testcase=None):
    """Runs a cocotb module and returns {case: passed}."""
    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)

    # The runner hands its own sys.path to the simulator's Python
    for path in (str(ROOT), str(TESTS)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder, test_dir=TESTS, results_xml=str(results),
                extra_env=extra_env or {}, testcase=testcase, seed=1, log_file=folder / f"{module}.log")
    outcome = read_results(results)

    # A simulator that dies leaves cases out of the results
    expected = testcase or declared_cases(TESTS / f"{module}.py")
    missing = sorted(set(expected) - set(outcome))
    if missing:
        raise BenchError(f"cases without a result: {', '.join(missing)}")
    return outcome


def declared_cases(path):
    return re.findall(r"^@cocotb\.test\(.*\)\s*\nasync def (\w+)", path.read_text(), re.MULTILINE)


def read_results(path):
    if not path.exists():
        raise BenchError(f"cocotb wrote no results ({path.name})")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path.name} is not readable: {error}") from error
    outcome = {}
    for case in root.iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in case)
        outcome[case.get("name")] = not failed
    if not outcome:
        raise BenchError(f"{path.name} holds no case")
    return outcome


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_test(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = folder / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(TESTS), "-o", str(image), str(TESTS / "reset_test.sv"), *map(str, RTL)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "reset_test.log").write_text(ran.stdout + ran.stderr)
    return parse_reset(ran.stdout, ran.returncode), parse_reset_values(ran.stdout, ran.returncode)


def parse_reset(text, returncode=0):
    found = re.findall(r"^reset_unknown_outputs\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if returncode != 0 or len(found) != 1:
        raise BenchError("the reset test did not finish with one count of unknown outputs")
    return int(found[0])


def parse_reset_values(text, returncode=0):
    found = re.findall(r"^reset_wrong_values\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if returncode != 0 or len(found) != 1:
        raise BenchError("the reset test did not finish with one count of wrong register values")
    return int(found[0])


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def synthesise(folder):
    """Generic synthesis as the OpenROAD flow reads the RTL; returns (clean, cells)."""
    if shutil.which("yosys") is None:
        raise BenchError("yosys is not on PATH")
    statistics = folder / "synth_stat.txt"
    statistics.unlink(missing_ok=True)
    script = (f"read_slang {' '.join(map(str, RTL))} --top {TOP}; synth -top {TOP}; check -assert; "
              f"select -assert-none t:$dlatch t:$_DLATCH_*; tee -q -o {statistics} stat")
    ran = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"), "-p", script],
                         capture_output=True, text=True, timeout=TIMEOUT_S)
    if ran.returncode != 0:
        return False, None
    return True, parse_cells(statistics.read_text())


def parse_cells(text):
    found = re.findall(r"^\s+(\d+)\s+cells\s*$", text, re.MULTILINE)
    if not found:
        raise BenchError("yosys printed no cell count")
    return int(found[0])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        clean, cells = synthesise(folder)
        runner = build(folder)
        outcome = run_cases(runner, folder, "sequencer_cases", testcase=arguments.case)
        unknown, wrong = reset_test(folder)
    except (BenchError, subprocess.SubprocessError, OSError, ImportError, SystemExit) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    # Synthesis with no latch and the reset test's register values are cases of their own
    outcome["reset_register_values"] = wrong == 0
    outcome["synthesis_without_latches"] = clean
    for name, passed in outcome.items():
        print(f"{'pass' if passed else 'MISS'}  {name}")
    print(f"failures              = {sum(not passed for passed in outcome.values())}")
    print(f"cases                 = {len(outcome)}")
    print(f"reset_unknown_outputs = {unknown}")
    if cells is not None:
        print(f"logic_cells           = {cells}")
    print(f"cpu_s                 = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
