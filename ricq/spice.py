# ==============================================================================
# ricq/spice.py    ngspice decks at a corner of the specification
# ==============================================================================

import os
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ricq.limits.toml"
CIRCUITS = ROOT / "circuits"
BEHAVIOURAL = ROOT / "benches" / "behavioural"

# Leaves are the signoff cells, parents are included by the decks.
LEAVES = ("ricq_refbuf", "ricq_pfd", "ricq_cp", "ricq_lf", "ricq_bias", "ricq_qvco_core", "ricq_coil",
          "ricq_buf", "ricq_div2_cml", "ricq_cml2cmos", "ricq_div2_tspc", "ricq_iqdet", "ricq_comp")
PARENTS = ("ricq_qvco", "ricq_divider", "ricq_top")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header_text(corner_name, seed=None, **crossing):
    """Corner libraries, temperature and supply; a seed selects the mismatch libraries.

    Keywords temp, vdd, res and cap move one corner to a crossing of the
    specification's ranges (ss at -40 C, or ss devices with bcs passives).
    """
    corner = dict(corners()[corner_name])
    unknown = set(crossing) - {"temp", "vdd", "res", "cap"}
    if unknown:
        raise SimulationError(f"unknown corner settings {sorted(unknown)}")
    corner.update({key: value for key, value in crossing.items() if value is not None})
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    suffix = "" if seed is None else "_mismatch"
    lines = [
        f"* {corner_name}" + ("" if seed is None else f", mismatch seed {seed}"),
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
        f".option seed={1 if seed is None else seed}",
        ".option rshunt=1e12",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def leaf_files():
    return [CIRCUITS / f"{name}.sp" for name in LEAVES]


# ------------------------------------------------------------------------------
# Run folder and simulator
# ------------------------------------------------------------------------------

class Setup:
    """Header and leaf netlist for one run folder.

    Under signoff the command bench gets both from the environment. Outside it
    they are written into the folder from the corner table and circuits/
    (every leaf, or only the cells named). Cells named in behavioural are
    taken from the testbench models in benches/behavioural/ instead. A seed
    selects the kit's mismatch libraries with that seed, and temp, vdd, res
    and cap make a crossing of the corner. Outside signoff, $RICQ_CORE_NETLIST
    names a netlist that replaces the core's schematic (make extract writes
    the drawn core's).
    """

    def __init__(self, folder, corner_name=None, cells=None, behavioural=(), seed=None, **crossing):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if behavioural and os.environ.get("SIGNOFF_NETLIST"):
            raise SimulationError("behavioural blocks are never part of a signoff run")
        if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
            self.corner = os.environ.get("SIGNOFF_CORNER", corner_name or "tt")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.spiceinit = None
            return
        self.corner = corner_name or "tt"
        self.vdd = float(crossing.get("vdd") or corners()[self.corner]["vdd"])
        self.header = self.folder / "header.spice"
        self.header.write_text(header_text(self.corner, seed, **crossing))
        self.netlist = self.folder / "cells.spice"
        chosen = leaf_files() if cells is None else [CIRCUITS / f"{name}.sp" for name in cells]
        chosen = [BEHAVIOURAL / path.name if path.stem in behavioural else path for path in chosen]
        core = os.environ.get("RICQ_CORE_NETLIST")
        if core:
            if not pathlib.Path(core).is_file():
                raise SimulationError(f"core netlist {core} does not exist")
            chosen = [pathlib.Path(core) if path == CIRCUITS / "ricq_qvco_core.sp" else path for path in chosen]
        self.netlist.write_text("".join(path.read_text() for path in chosen))
        self.spiceinit = self.folder / ".spiceinit"
        osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        self.spiceinit.write_text(
            "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
            + "".join(f"osdi {osdi}/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
        )

    def core_view(self):
        """'extracted' or 'schematic', read from the comment above the core in the netlist."""
        text = self.netlist.read_text(errors="replace")
        start = text.find(".subckt ricq_qvco_core")
        if start < 0:
            return "no core"
        return "extracted" if "extracted" in text[max(0, start - 300):start] else "schematic"

    def includes(self, parents=()):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {CIRCUITS / (name + '.sp')}" for name in parents]
        return "\n".join(lines) + "\n"

    def run(self, deck_text, name, timeout=None):
        """Run one deck in batch mode; returns (log text, CPU seconds)."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text)
        log = self.folder / f"{name}.log"
        env = dict(os.environ)
        if self.spiceinit is not None:
            env["SPICE_USERINIT_DIR"] = str(self.folder)
        env["OMP_NUM_THREADS"] = "1"
        before = os.times()
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=env,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
        after = os.times()
        cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
        text = log.read_text(errors="replace")
        if result.returncode != 0 or "Error" in text and "simulation(s) aborted" in text:
            raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
        return text, cpu


def transient(step, stop, max_step, vectors, name):
    """Trapezoidal transient to stop that writes the vectors to name.txt in the run folder."""
    listed = " ".join(vectors)
    return f"""
.options method=trap
.tran {step} {stop:.6e} 0 {max_step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {listed}
.endc
.end
"""
