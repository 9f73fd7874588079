# ==============================================================================
# tests/test_trim_search.py    sequencer trim held to the iq bench's searcher
# ==============================================================================

import dataclasses
import pathlib
import random
import re
import shutil
import subprocess

import pytest

from ricq import iq_measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim_search"
RTL = [ROOT / "rtl" / name for name in ("ricq_sync.sv", "ricq_fb_count.sv", "ricq_logic.sv")]
SEARCHER = ROOT / "benches" / "logic" / "iq_trim_search.v"
HARNESS = ROOT / "tests" / "logic" / "trim_search_compare.sv"
TIMEOUT_S = 120

SIDES = ("rtl", "searcher")
SEEDS = range(1, 7)


class CompareError(RuntimeError):
    pass


@dataclasses.dataclass
class Trim:
    applied:  list     # (code, swap, chop) at each comp_clk edge
    loaded:   int
    failed:   int
    after:    tuple    # (swap, chop) once the code is loaded
    searches: list
    count:    int
    port:     int = None
    locked:   int = None
    state:    int = None


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def compile_harness(folder, searches, rtl=RTL, searcher=SEARCHER):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CompareError(f"{tool} is not on PATH")
    image = pathlib.Path(folder) / f"trim_compare_{searches}.vvp"
    command = ["iverilog", "-g2012", "-I", str(HARNESS.parent), f"-Ptrim_search_compare.FOUR={int(searches == 4)}",
               "-o", str(image),
               str(HARNESS), str(searcher), *map(str, rtl)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise CompareError(f"iverilog failed:\n{compiled.stderr}")
    return image


def run_harness(image, decisions):
    ran = subprocess.run(["vvp", "-n", str(image), f"+decisions={decisions}"], capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    if ran.returncode != 0:
        raise CompareError(f"vvp exited with {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

DECISION = re.compile(r"(rtl|searcher) decision (\d+) code (\d+) swap ([01]) chop ([01])")
LOADED = re.compile(r"(rtl|searcher) loaded (\d+) fail ([01]) swap ([01]) chop ([01])"
                    r"(?: port (\d+) locked ([01]) state (\d+))? searches (\d+) (\d+) (\d+) (\d+)")
COUNT = re.compile(r"(rtl|searcher) decisions (\d+)")
FINISH = re.compile(r".+: \$finish called at \d+ \(\w+\)")


def read_log(text, decisions):
    """Both sides' trims from a harness log. Anything missing, repeated or unread raises."""
    applied = {side: [] for side in SIDES}
    loaded = {}
    counts = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := DECISION.fullmatch(line):
            side, index = match[1], int(match[2])
            if index != len(applied[side]):
                raise CompareError(f"{side} decision {index} out of order")
            applied[side].append((int(match[3]), int(match[4]), int(match[5])))
        elif match := LOADED.fullmatch(line):
            if match[1] in loaded:
                raise CompareError(f"{match[1]} loaded twice")
            loaded[match[1]] = match
        elif match := COUNT.fullmatch(line):
            counts[match[1]] = int(match[2])
        elif FINISH.fullmatch(line):
            finished = True
        else:
            raise CompareError(f"unread line: {line}")

    if not finished:
        raise CompareError("the harness did not finish")
    trims = {}
    for side in SIDES:
        if side not in loaded or side not in counts:
            raise CompareError(f"no loaded code or count from {side}")
        if len(applied[side]) != decisions or counts[side] != decisions:
            raise CompareError(f"{side} made {counts[side]} decisions, {decisions} expected")
        match = loaded[side]
        optional = [None if value is None else int(value) for value in match.group(6, 7, 8)]
        if side == "rtl" and None in optional:
            raise CompareError("the rtl's loaded line lacks its port and status")
        trims[side] = Trim(applied[side], int(match[2]), int(match[3]), (int(match[4]), int(match[5])),
                           [int(code) for code in match.group(9, 10, 11, 12)], counts[side], *optional)
    return trims


def differences(rtl, searcher, searches):
    found = []
    for index, (ours, theirs) in enumerate(zip(rtl.applied, searcher.applied)):
        if ours != theirs:
            found.append(f"decision {index}: rtl code, swap, chop {ours}, searcher {theirs}")
    if len(rtl.applied) != len(searcher.applied):
        found.append(f"rtl made {len(rtl.applied)} decisions, searcher {len(searcher.applied)}")
    for name in ("loaded", "failed", "after"):
        if getattr(rtl, name) != getattr(searcher, name):
            found.append(f"{name}: rtl {getattr(rtl, name)}, searcher {getattr(searcher, name)}")
    if rtl.searches[:searches] != searcher.searches[:searches]:
        found.append(f"search codes: rtl {rtl.searches[:searches]}, searcher {searcher.searches[:searches]}")
    return found


# ------------------------------------------------------------------------------
# Decision sequences
# ------------------------------------------------------------------------------

def listed_sequences():
    rows = []
    for line in (CASES / "decisions.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        searches = int(fields[1])
        if len(fields) != 5 + searches:
            raise CompareError(f"unread sequence: {line}")
        rows.append((fields[0], searches, fields[2], [int(code) for code in fields[3:3 + searches]],
                     int(fields[3 + searches]), int(fields[4 + searches])))
    return rows


def random_sequence(searches, seed):
    generator = random.Random(seed)
    return "".join(generator.choice("01") for _ in range(5 * searches))


LISTED = listed_sequences()
ALL = ([(name, searches, decisions) for name, searches, decisions, *_ in LISTED]
       + [(f"random_{searches}_{seed}", searches, random_sequence(searches, seed))
          for searches in (2, 4) for seed in SEEDS])


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim_compare")
    return {searches: compile_harness(folder, searches) for searches in (2, 4)}


def run_both(images, searches, decisions):
    return read_log(run_harness(images[searches], decisions), 5 * searches)


# ------------------------------------------------------------------------------
# RTL against the searcher
# ------------------------------------------------------------------------------

# Two searches are the RTL with CTRL.chop clear and the searcher's defaults, four
# are CTRL.chop set and SEARCHES=4. The searcher's CHOP=0, with det_chop held low,
# matches no mode of the RTL and is not compared.

@pytest.mark.parametrize("name, searches, decisions", ALL, ids=[row[0] for row in ALL])
def test_rtl_and_searcher_agree(images, name, searches, decisions):
    trims = run_both(images, searches, decisions)
    rtl = trims["rtl"]
    assert differences(rtl, trims["searcher"], searches) == []

    # The loaded code is the one in use, after a full sequence
    assert rtl.port == rtl.loaded and rtl.locked == 1 and rtl.state == 7
    assert rtl.after == (0, 0)


@pytest.mark.parametrize("name, searches, decisions, codes, loaded, failed", LISTED, ids=[row[0] for row in LISTED])
def test_known_codes(images, name, searches, decisions, codes, loaded, failed):
    for side, trim in run_both(images, searches, decisions).items():
        assert trim.searches[:searches] == codes, side
        assert (trim.loaded, trim.failed) == (loaded, failed), side


def test_known_trials_and_levels(images):
    trims = run_both(images, 2, "1110010100")
    codes = [16, 16, 24, 8, 28, 12, 26, 10, 25, 9]
    for trim in trims.values():
        assert trim.applied == [(code, index % 2, index % 2) for index, code in enumerate(codes)]

    # Four searches: straight, swapped, chopped, both
    for trim in run_both(images, 4, "10011110011100110110").values():
        assert [(swap, chop) for _, swap, chop in trim.applied] == [(0, 0), (1, 0), (0, 1), (1, 1)] * 5


@pytest.mark.parametrize("decisions", [row[2] for row in ALL if row[1] == 2])
def test_bench_reading_agrees(images, decisions):
    # The iq bench checks the searcher's codes against iq_measure, so that copy is held too
    searcher = run_both(images, 2, decisions)["searcher"]
    bits = [int(bit) for bit in decisions]
    swaps = [swap for _, swap, _ in searcher.applied]
    assert iq_measure.trial_codes(bits, swaps) == [code for code, _, _ in searcher.applied]
    straight, swapped = iq_measure.trim_searches(bits, swaps)
    assert [straight, swapped] == searcher.searches[:2]
    assert iq_measure.loaded_code(straight, swapped) == searcher.loaded
    assert iq_measure.search_failed(straight, swapped) == searcher.failed


# ------------------------------------------------------------------------------
# Planted changes to the RTL
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fault, searches, decisions", [
    ("trim_mean_rounded_down", 2, "1110010100"),
    ("trim_swap_first", 2, "1110010100"),
    ("trim_chop_first", 4, "10011110011100110110"),
])
def test_planted_rtl_change_is_seen(tmp_path, fault, searches, decisions):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    applied = subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=patch.open(), capture_output=True,
                             text=True, timeout=TIMEOUT_S)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    image = compile_harness(tmp_path, searches, rtl=[copy / "rtl" / path.name for path in RTL])
    trims = read_log(run_harness(image, decisions), 5 * searches)
    assert differences(trims["rtl"], trims["searcher"], searches) != []


# ------------------------------------------------------------------------------
# Unusable runs and logs
# ------------------------------------------------------------------------------

def test_good_log_is_read():
    trims = read_log((CASES / "log_good.txt").read_text(), 10)
    assert trims["rtl"].searches[:2] == [24, 9] and trims["rtl"].loaded == 17 and trims["rtl"].port == 17
    assert trims["searcher"].applied[3] == (8, 1, 1) and trims["searcher"].port is None


@pytest.mark.parametrize("name", ["log_cut.txt", "log_garbled.txt", "log_out_of_order.txt", "log_unfinished.txt",
                                  "log_short.txt", "no_such_log.txt"])
def test_unusable_log_raises(name):
    with pytest.raises((CompareError, OSError)):
        read_log((CASES / name).read_text(), 10)


def test_differences_are_found_both_ways():
    trims = read_log((CASES / "log_good.txt").read_text(), 10)
    rtl, searcher = trims["rtl"], trims["searcher"]
    swapped = dataclasses.replace(searcher, applied=[(code, 1 - swap, chop) for code, swap, chop in searcher.applied])
    rounded = dataclasses.replace(searcher, loaded=searcher.loaded - 1)
    for other in (swapped, rounded):
        assert differences(rtl, other, 2) and differences(other, rtl, 2)


@pytest.mark.parametrize("decisions", ["111001010", "11100101000", "11100x0100", ""])
def test_garbled_sequence_fails_the_run(images, decisions):
    with pytest.raises(CompareError):
        run_harness(images[2], decisions)
