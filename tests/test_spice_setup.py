# ==============================================================================
# tests/test_spice_setup.py    run folder netlists outside signoff
# ==============================================================================

import pytest

from ricq import spice


@pytest.fixture
def outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "RICQ_CORE_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def test_the_core_schematic_by_default(outside_signoff, tmp_path):
    setup = spice.Setup(tmp_path / "run", "tt", cells=["ricq_qvco_core", "ricq_coil"])
    text = setup.netlist.read_text()
    assert text.startswith((spice.CIRCUITS / "ricq_qvco_core.sp").read_text())
    assert ".subckt ricq_coil" in text


def test_a_named_core_netlist_replaces_the_schematic(outside_signoff, tmp_path):
    core = tmp_path / "core.spice"
    core.write_text("* drawn core\n.subckt ricq_qvco_core a b\n.ends\n")
    outside_signoff.setenv("RICQ_CORE_NETLIST", str(core))
    setup = spice.Setup(tmp_path / "run", "tt", cells=["ricq_coil", "ricq_qvco_core"])
    text = setup.netlist.read_text()
    assert "* drawn core" in text
    assert "sg13_lv_pmos w=120u" not in text
    assert text.index(".subckt ricq_coil") < text.index("* drawn core")


def test_a_missing_core_netlist_raises(outside_signoff, tmp_path):
    outside_signoff.setenv("RICQ_CORE_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(spice.SimulationError):
        spice.Setup(tmp_path / "run", "tt")


def test_the_core_view_is_read_from_the_netlist(outside_signoff, tmp_path):
    assert spice.Setup(tmp_path / "schematic", "tt").core_view() == "schematic"
    core = tmp_path / "core.spice"
    core.write_text("* ricq_qvco_core, extracted by Magic\n.subckt ricq_qvco_core a b\n.ends\n")
    outside_signoff.setenv("RICQ_CORE_NETLIST", str(core))
    assert spice.Setup(tmp_path / "extracted", "tt").core_view() == "extracted"
    assert spice.Setup(tmp_path / "none", "tt", cells=["ricq_coil"]).core_view() == "no core"
