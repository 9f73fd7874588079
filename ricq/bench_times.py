# ==============================================================================
# ricq/bench_times.py    bench wall times of a signoff run against their minutes
# ==============================================================================

import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("ricq", "ricq_qvco_core")
HEADROOM = 3.0


class TimesError(RuntimeError):
    pass


def bench_minutes(path):
    """{bench: minutes} of a configuration file; every bench must name its minutes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TimesError(f"no configuration {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TimesError(f"{path}: {error}") from None
    minutes = {}
    for bench in table.get("bench", []):
        if "name" not in bench or not isinstance(bench.get("minutes"), (int, float)) or bench["minutes"] <= 0:
            raise TimesError(f"{path}: bench {bench.get('name')!r} has no positive minutes")
        minutes[bench["name"]] = float(bench["minutes"])
    return minutes


def run_span(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [entry.stat().st_mtime for entry in pathlib.Path(folder).rglob("*") if entry.is_file()]
    if len(times) < 2:
        raise TimesError(f"{folder} holds {len(times)} files, too few to time")
    return max(times) - min(times)


def bench_spans(spec_folder, minutes):
    """{bench: [(run, seconds), ...]} for every bench that has minutes; a bench with no run folder fails."""
    spans = {}
    for bench in minutes:
        base = pathlib.Path(spec_folder) / bench
        runs = sorted(entry for entry in base.iterdir() if entry.is_dir()) if base.is_dir() else []
        if not runs:
            raise TimesError(f"no run folders of bench {bench} under {spec_folder}")
        spans[bench] = [(run.name, run_span(run)) for run in runs]
    return spans


def lines(folder, root=ROOT, configurations=CONFIGURATIONS):
    out = []
    for name in configurations:
        minutes = bench_minutes(root / "signoff" / f"{name}.toml")
        for bench, runs in bench_spans(pathlib.Path(folder) / name / "spec", minutes).items():
            run, seconds = max(runs, key=lambda item: item[1])
            ratio = 60 * minutes[bench] / seconds if seconds > 0 else float("inf")
            out.append((name, bench, len(runs), run, seconds, minutes[bench], ratio))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ricq.bench_times",
                                     description="Longest run of every bench against its minutes")
    parser.add_argument("--folder", default="build/signoff", help="signoff run folder")
    arguments = parser.parse_args(argv)
    try:
        found = lines(arguments.folder)
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("wall time of a run: first to last file written in its folder")
    short = []
    for name, bench, count, run, seconds, minutes, ratio in found:
        print(f"{name} {bench}: {count} runs, longest {run}")
        print(f"wall_s[{name}.{bench}] = {seconds:.0f}")
        print(f"minutes[{name}.{bench}] = {minutes:g}")
        print(f"headroom[{name}.{bench}] = {ratio:.2f}")
        if ratio < HEADROOM:
            short.append(f"{name}.{bench}")
    if short:
        print(f"bench_times: minutes under {HEADROOM:g} times the longest run: {', '.join(short)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
