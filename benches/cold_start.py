#!/usr/bin/env python3
# ==============================================================================
# benches/cold_start.py    sequencer cold start and drift on a measured plant
# ==============================================================================

import argparse
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench                                            # noqa: E402
from ricq.model.parameters import PlantParameters             # noqa: E402
from ricq.model.plant import PlantError, check_table          # noqa: E402

FIGURES = ["cold_start_us", "cold_start_complete", "cold_start_band", "cold_start_trim"]
DRIFT_FIGURES = ["drift_margin_run_v", "drift_relocked_run", "drift_flagged_run", "drift_losses_run",
                 "drift_margin_hold_v", "drift_relocked_hold", "drift_flagged_hold", "drift_losses_hold"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", type=pathlib.Path, help="PlantParameters as JSON")
    parser.add_argument("--folder", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "cold_start")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.2)))
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        parameters = PlantParameters.from_json(arguments.parameters)
        check_table(parameters.band_vctrl_v, parameters.band_hz)
        hot = bool(parameters.band_hz_hot)
        if hot:
            check_table(parameters.band_vctrl_v, parameters.band_hz_hot)
    except (OSError, ValueError, TypeError, KeyError, PlantError) as error:
        print(f"cold start: unreadable plant {arguments.parameters}: {error}", file=sys.stderr)
        return 1

    figures_path = folder / "figures.json"
    figures_path.unlink(missing_ok=True)
    cases = ["cold_start"] + (["drift_run", "drift_hold"] if hot else [])
    environment = {"RICQ_PLANT": str(arguments.parameters.resolve()), "RICQ_FIGURES": str(figures_path),
                   "RICQ_VDD": str(arguments.vdd)}
    try:
        runner = logic_bench.build(folder)
        outcome = logic_bench.run_cases(runner, folder, "cold_start_cases", extra_env=environment, testcase=cases)
        figures = json.loads(figures_path.read_text())
    except (logic_bench.BenchError, OSError, ValueError, ImportError, SystemExit) as error:
        print(f"cold start could not run: {error}", file=sys.stderr)
        return 1
    broken = [name for name, passed in outcome.items() if not passed]
    if broken or set(outcome) != set(cases):
        print(f"cold start could not run: cases {broken or sorted(set(cases) - set(outcome))} crashed",
              file=sys.stderr)
        return 1

    # A sequence that ends in a failure prints no time
    print(f"cold_start_state = {figures['cold_start_state']}", file=sys.stderr)
    for name in FIGURES + (DRIFT_FIGURES if hot else []):
        if name in figures:
            print(f"{name:<22} = {figures[name]}")
    for mode in ("run", "hold"):
        if hot and not figures.get(f"drift_locked_cold_{mode}"):
            print(f"drift in {mode} mode: no lock at the cold table", file=sys.stderr)
    print(f"{'cold_start_cpu_s':<22} = {logic_bench.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
