# ==============================================================================
# tests/test_finger_reading.py    readings of one drawn NMOS
# ==============================================================================

import importlib.util
import math
import pathlib

import pytest

from ricq import spice
from ricq.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"

loaded = importlib.util.spec_from_file_location("finger_reading", ROOT / "benches" / "finger_reading.py")
finger_reading = importlib.util.module_from_spec(loaded)
loaded.loader.exec_module(finger_reading)

PAIR = ("merged", "fingers")
ONE = {"test": (0.6, 0.6, 0.0)}


@pytest.fixture
def outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "RICQ_CORE_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_the_core_instance_is_read_without_its_comment():
    line = finger_reading.core_instance()
    assert line.split()[:6] == ["xna1", "ip", "in", "sa1", "vss", "sg13_lv_nmos"]
    assert "$" not in line and "ng=26" in line


def test_a_missing_instance_fails(tmp_path):
    netlist = tmp_path / "core.sp"
    netlist.write_text("xnb1 qp qn sb1 vss sg13_lv_nmos w=78u l=0.13u ng=26\n")
    with pytest.raises(MeasureError):
        finger_reading.core_instance(netlist)


def test_magic_fingers_and_the_wiring_on_the_gate():
    devices, wiring = finger_reading.magic_devices((CASES / "finger_magic.spice").read_text())
    assert len(devices) == 4
    assert wiring == pytest.approx((3.85 + 1.45 + 1.2) * 1e-15)


def test_merged_magic_fingers_keep_their_areas_on_their_nodes():
    text = (CASES / "finger_magic.spice").read_text()
    devices = finger_reading.readings("xna1 ip in sa1 vss sg13_lv_nmos w=12u l=0.13u ng=4", text,
                                      (CASES / "finger_klayout.cir").read_text())
    merged = devices["merged"]
    assert len(merged) == 1
    fields = merged[0].split()
    params = dict(field.split("=") for field in fields[6:])
    assert params["w"] == "12u" and params["ng"] == "4"
    # X0 is turned round, so its drain is node s, which holds both outer ends
    assert fields[1] == "s" and params["ad"] == "3.18p" and params["as"] == "2.28p"
    assert finger_reading.fingers_of(merged) == 4
    assert finger_reading.fingers_of(devices["fingers"]) == 4


def test_the_klayout_device_has_its_bulk_on_b_and_no_ng():
    devices = finger_reading.klayout_devices((CASES / "finger_klayout.cir").read_text())
    assert devices == ["Xk0 s g d b sg13_lv_nmos l=0.13u w=78u as=15.27p ad=15.27p ps=91.18u pd=91.18u rfmode=0"]
    assert finger_reading.fingers_of(devices) == 1


def test_a_klayout_netlist_without_transistors_fails():
    with pytest.raises(MeasureError):
        finger_reading.klayout_devices(".SUBCKT finger_check b g s d\nR$27 b \\$1 ptap1 A=1p P=4u\n.ENDS\n")


def test_the_drawn_device_is_checked_against_the_instance():
    cdl = ".SUBCKT finger_check d g s b\nMN0 d g s sub sg13_lv_nmos m=1 w=78u l=0.13u ng=26\n.ENDS\n"
    assert finger_reading.drawn_matches(cdl, "xna1 ip in sa1 vss sg13_lv_nmos w=78u l=0.13u ng=26")
    assert not finger_reading.drawn_matches(cdl, "xna1 ip in sa1 vss sg13_lv_nmos w=78u l=0.13u ng=13")


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def test_results_are_read_by_reading_bias_and_quantity():
    values = finger_reading.parse((CASES / "finger_results_good.txt").read_text(), PAIR, ONE, ("id", "cgg"))
    assert values["fingers", "test", "cgg"] == pytest.approx(94.7536e-15)
    assert values["merged", "test", "id"] == pytest.approx(1.47719e-3)


@pytest.mark.parametrize("case", ["missing", "garbled", "nan"])
def test_bad_results_fail(case):
    with pytest.raises(MeasureError):
        finger_reading.parse((CASES / f"finger_results_{case}.txt").read_text(), PAIR, ONE, ("id", "cgg"))


def test_the_deck_reads_known_capacitors_and_a_resistor(outside_signoff, tmp_path):
    # gate 10 fF to source and 4 fF to drain, junctions 3 fF (drain) and 2 fF (source)
    ideal = {"ideal": ["Cgs g s 10f", "Cgd g d 4f", "Cdb d b 3f", "Csb s b 2f", "Rds d s 1k"]}
    biases = {"test": (0.5, 0.7, 0.1)}
    setup = spice.Setup(tmp_path / "run", "tt", cells=[])
    log, _ = setup.run(finger_reading.deck(setup, ideal, biases), "ideal")
    values = finger_reading.parse(log, ideal, biases)
    expected = {"id": 0.6e-3, "cgg": 14e-15, "cdd": 7e-15, "css": 12e-15,
                "cgd": 4e-15, "cdb": 3e-15, "csb": 2e-15}
    for quantity, value in expected.items():
        assert math.isclose(values["ideal", "test", quantity], value, rel_tol=1e-3), quantity
