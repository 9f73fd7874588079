# ==============================================================================
# tests/test_bench_times.py    bench wall times against their minutes
# ==============================================================================

import os

import pytest

from ricq import bench_times
from ricq.bench_times import TimesError

CONFIGURATION = """
[[bench]]
name    = "model"
command = "python3 benches/model_bench.py"
minutes = 45

[[bench]]
name    = "qvco"
command = "python3 benches/qvco_bench.py"
minutes = 10
"""


def run(folder, start, seconds, files=3):
    folder.mkdir(parents=True)
    for index in range(files):
        path = folder / f"file_{index}.txt"
        path.write_text("x")
        stamp = start + seconds * index / (files - 1)
        os.utime(path, (stamp, stamp))


def tree(tmp_path, spans):
    root = tmp_path / "tree"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "ricq.toml").write_text(CONFIGURATION)
    folder = tmp_path / "signoff"
    for bench, corners in spans.items():
        for corner, seconds in corners.items():
            run(folder / "ricq" / "spec" / bench / corner, 1.7e9, seconds)
    return root, folder


@pytest.mark.parametrize("order", [0, 1])
def test_longest_run_and_headroom(tmp_path, order):
    pair = (300.0, 900.0) if order == 0 else (900.0, 300.0)
    root, folder = tree(tmp_path, {"model": {"tt": pair[0], "ss": pair[1]}, "qvco": {"tt": 120.0}})
    found = {bench: rest for _, bench, *rest in bench_times.lines(folder, root, ("ricq",))}
    count, longest, seconds, minutes, ratio = found["model"]
    assert (count, longest, minutes) == (2, "ss" if order == 0 else "tt", 45.0)
    assert seconds == pytest.approx(900.0, abs=0.01)
    assert ratio == pytest.approx(3.0, rel=1e-4)
    assert found["qvco"][4] == pytest.approx(5.0, rel=1e-4)


def test_bench_without_runs_fails(tmp_path):
    root, folder = tree(tmp_path, {"model": {"tt": 100.0}})
    with pytest.raises(TimesError, match="qvco"):
        bench_times.lines(folder, root, ("ricq",))


def test_bench_without_minutes_fails(tmp_path):
    root, folder = tree(tmp_path, {"model": {"tt": 100.0}, "qvco": {"tt": 100.0}})
    (root / "signoff" / "ricq.toml").write_text(CONFIGURATION.replace("minutes = 10", ""))
    with pytest.raises(TimesError, match="minutes"):
        bench_times.lines(folder, root, ("ricq",))


def test_garbled_configuration_fails(tmp_path):
    root, folder = tree(tmp_path, {"model": {"tt": 100.0}, "qvco": {"tt": 100.0}})
    (root / "signoff" / "ricq.toml").write_text("[[bench]\nname = ")
    with pytest.raises(TimesError):
        bench_times.lines(folder, root, ("ricq",))


def test_single_file_cannot_be_timed(tmp_path):
    folder = tmp_path / "one"
    run(folder, 1.7e9, 10.0, files=2)
    (folder / "file_1.txt").unlink()
    with pytest.raises(TimesError, match="too few"):
        bench_times.run_span(folder)
