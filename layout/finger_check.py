#!/usr/bin/env python3
# ==============================================================================
# layout/finger_check.py    one cross-coupled core NMOS, drawn alone
# ==============================================================================
# Run with $PYTHON_EXE. The device is drawn by the core's own routine, so
# its fingers, strips and gate bar are those of xna1 in the core.

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import ricq_qvco_core as core  # noqa: E402

CELL      = "finger_check"
WIDTH     = 78      # um, as xna1
LENGTH    = 0.13
FINGERS   = 26
ORIGIN    = (3.0, 4.0)
TAP_GAP   = 2.5     # tie row below the device, as CORE_TAP below CORE_Y
TIE_WIDTH = 0.78    # as core.tap_row draws it


def draw(path):
    layout = core.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    canvas = core.Canvas(layout, top)
    half = core.Half(canvas, 0, {})
    x, y = ORIGIN

    exits = half.mos("nmos", WIDTH, LENGTH, FINGERS, x, y)
    tie = (x - 2.0, exits["right"] + 1.0)
    core.tap_row(half, *tie, y - TAP_GAP)

    # pins on the device's own exits, the bulk on the tie row
    half.label("Metal2", *exits["d"], "d")
    half.label("Metal1", *exits["g"], "g")
    half.label("Metal1", *exits["s"], "s")
    half.label("Metal1", x, y - TAP_GAP + 0.39, "b")

    layout.write(str(path))
    write_cdl(path.with_suffix(".cdl"), round(tie[1] - tie[0], 2))
    return top.dbbox()


def write_cdl(path, tap_length):
    """Schematic in the form the kit's KLayout LVS deck reads, with the drawn tie."""
    area = tap_length * TIE_WIDTH
    perimeter = 2 * (tap_length + TIE_WIDTH)
    path.write_text(
        f".SUBCKT {CELL} d g s b\n"
        f"MN0 d g s sub sg13_lv_nmos m=1 w={WIDTH}u l={LENGTH}u ng={FINGERS}\n"
        f"R0 b sub ptap1 A={area:.6g}p P={perimeter:.6g}u\n"
        ".ENDS\n")


def main():
    parser = argparse.ArgumentParser(description="Draws one core NMOS of 26 fingers")
    parser.add_argument("--out", default=str(core.ROOT / "build/fingers" / f"{CELL}.gds"))
    options = parser.parse_args()
    pathlib.Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    box = draw(pathlib.Path(options.out))
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {options.out}")


if __name__ == "__main__":
    main()
