# ==============================================================================
# tests/test_extraction.py    merged fingers and grounded couplings
# ==============================================================================

import pathlib

import pytest

from ricq import extraction

CASE = pathlib.Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "sg13_lv_nmos" in fields:
            found[fields[0]] = (fields[1:5], dict(f.split("=") for f in fields[6:]))
    return found


def capacitors(text):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}


def test_fingers_merge_with_areas_on_their_nodes():
    text, (before, after) = extraction.merge(CASE.read_text())
    assert (before, after) == (5, 3)
    found = devices(text)
    nodes, params = found["X0"]
    assert nodes == ["a", "g", "vss", "vss"]
    assert params["w"] == "6u" and params["ng"] == "2"
    # the second finger is turned round: its as belongs to node a
    assert params["ad"] == "1.2p" and params["as"] == "2p"
    assert params["pd"] == "6.8u" and params["ps"] == "12u"
    assert found["X2"][1]["w"] == "2u" and found["X2"][1]["ng"] == "1"


def test_tied_fingers_keep_both_areas():
    text, _ = extraction.merge(CASE.read_text())
    nodes, params = devices(text)["X3"]
    assert nodes == ["a", "b", "a", "vss"]
    assert params["ad"] == "1p" and params["as"] == "1.4p" and params["w"] == "5u"


def test_small_couplings_and_floating_pieces_go_to_ground():
    text = extraction.ground_couplings(CASE.read_text(), 1e-15)
    caps = capacitors(text)
    assert caps[("a", "b")] == pytest.approx(2e-15)
    assert ("a", "g") not in caps and ("a", "f") not in caps and ("f", "vss") not in caps
    assert caps[("g", "vss")] == pytest.approx(4e-16)
    # node a keeps its own 3 fF and gains the 0.4 and 0.5 fF couplings
    assert sum(value for (a, b), value in caps.items() if a == "a" and b == "vss") == pytest.approx(3.9e-15)
    assert "Rfloat0" not in text


def test_threshold_in_both_orders():
    low = capacitors(extraction.ground_couplings(CASE.read_text(), 3e-16))
    high = capacitors(extraction.ground_couplings(CASE.read_text(), 3e-15))
    assert ("a", "g") in low and ("a", "b") in low
    assert ("a", "g") not in high and ("a", "b") not in high


def test_garbled_input_fails():
    with pytest.raises(extraction.NetlistError):
        extraction.merge("X0 a g vss vss sg13_lv_nmos w=3u\n")
    with pytest.raises(extraction.NetlistError):
        extraction.merge(".subckt c a g\nX0 a g a a sg13_lv_nmos w=3u l=0.13u bogus\n.ends\n")
    with pytest.raises(extraction.NetlistError):
        extraction.ground_couplings(".subckt c a g\nC0 a g 1x\n.ends\n", 1e-15, ground="a")
    with pytest.raises(extraction.NetlistError):
        extraction.ground_couplings(CASE.read_text(), 1e-15, ground="gnd")
