#!/usr/bin/env python3
# ==============================================================================
# layout/ricq_qvco_core.py    QVCO core layout from the kit's PCells
# ==============================================================================
# Run with $PYTHON_EXE, which has the klayout module. Core A (I) is drawn to
# the left of the spine and core B (Q) as its mirror image to the right.

import argparse
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "ricq_qvco_core"

# ------------------------------------------------------------------------------
# Layers and vias
# ------------------------------------------------------------------------------

LAYER = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),
    "Metal1":    (8, 0),   "pSD":       (14, 0),  "NWell":     (31, 0),
    "Via1":      (19, 0),  "Metal2":    (10, 0),  "Via2":      (29, 0),
    "Metal3":    (30, 0),  "Via3":      (49, 0),  "Metal4":    (50, 0),
    "Via4":      (66, 0),  "Metal5":    (67, 0),  "TopVia1":   (125, 0),
    "TopMetal1": (126, 0), "TopVia2":   (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut, pad on the metal below, pad on the metal above
CUTS = [
    ("Via1",    0.19, 0.42, 0.42),
    ("Via2",    0.19, 0.42, 0.42),
    ("Via3",    0.19, 0.42, 0.42),
    ("Via4",    0.19, 0.42, 0.42),
    ("TopVia1", 0.42, 0.62, 1.90),
    ("TopVia2", 0.90, 1.90, 2.00),
]

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

SPINE     = 30.0    # half width of the spine between the cores
FIRST_COL = 13.0    # local x of the first column, past the spine-side strips
COL_GAP   = 2.0     # keeps plates of one rail 1.64 um apart on TopMetal1

N_RAIL    = (0.0, 3.0)
CAP_R_Y   = 3.6     # Metal5 bottom of the lower capacitor row
TAP_Y     = 21.0    # substrate tie row under the switches
SWITCH_Y  = 23.0
RES_Y     = 31.5    # clears the 6 um fingers of the bank switches
BUS_Y     = 134.0
BUS_PITCH = 0.9
CAP_L_Y   = 154.5
P_RAIL    = (172.5, 175.5)
CORE_TAP  = 177.0
CORE_Y    = 179.5
LINE_Y    = 186.5   # first of the core's Metal3 lines
COUPLE_Y  = 196.0   # first coupling capacitor in the spine

# sizes of the repeated columns, as in the schematic
VARACTOR_W    = 6.9
VARACTOR_CAP  = 15.3
BANK_SWITCH_W = 12
BANK_CAP      = 5.1

# spine-side strips of each half (local x)
SA_X      = {1: 1.0, 2: 2.0}
P_STRIP   = (4.0, 6.0)
VSS_TIE_X = 7.5
N_STRIP   = (9.0, 11.0)

BUSES = ["vvar", "vctrl", "ga2", "ga3",
         "band0", "bn0", "band1", "bn1", "band2", "bn2", "band3", "bn3",
         "tg0", "tb0", "tg1", "tb1", "tg2", "tb2", "tg3", "tb3", "tg4", "tb4"]
LINES = ["ip", "in", "sa1", "sa2", "vdd", "vss"]


def bus_y(name):
    return BUS_Y + BUS_PITCH * BUSES.index(name)


def line_y(name):
    return LINE_Y + LINES.index(name)


# ------------------------------------------------------------------------------
# Drawing in one half's coordinates
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.pcells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYER[layer]))


class Half:
    """One core, drawn in local coordinates: x from the spine edge outward."""

    def __init__(self, canvas, side, nets):
        self.canvas = canvas
        self.side = side            # -1 for core A, +1 for core B, 0 for the spine
        self.nets = nets

    def x(self, local):
        return local if self.side == 0 else self.side * (SPINE + local)

    def rect(self, layer, x0, y0, x1, y1):
        a, b = sorted((self.x(x0), self.x(x1)))
        self.canvas.shapes(layer).insert(db.DBox(a, min(y0, y1), b, max(y0, y1)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, layer, x0, x1, y, width=0.3):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=0.3):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def via(self, x, y, lower, upper):
        low, high = METALS.index(lower), METALS.index(upper)
        for cut, size, below, above in CUTS[low:high]:
            level = [c[0] for c in CUTS].index(cut)
            self.square(METALS[level], x, y, below)
            self.square(cut, x, y, size)
            self.square(METALS[level + 1], x, y, above)

    def place(self, cell, x, y, rotate=0):
        if self.side == 0 or self.side > 0:
            trans = db.DCplxTrans(1, rotate, False, self.x(x), y)
        else:
            trans = db.DCplxTrans(1, 180 - rotate, True, self.x(x), y)
        self.canvas.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def label(self, layer, x, y, text):
        number, _ = LAYER[layer]
        for datatype in (2, 25):
            index = self.canvas.layout.layer(number, datatype)
            self.canvas.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(self.x(x), y))))
        self.square(layer, x, y, 0.3)

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    def mos(self, kind, w, l, ng, x, y, tied=False):
        """Transistor with its Activ's lower left corner at (x, y). Returns its exits."""
        cell = self.canvas.pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        layout = self.canvas.layout
        strips = sorted({(round(b.left, 3), round(b.right, 3))
                         for b in boxes(layout, cell, "Metal1")})
        fingers = sorted({(round(b.left, 3), round(b.right, 3))
                          for b in boxes(layout, cell, "GatPoly")})
        active = max(boxes(layout, cell, "Activ"), key=lambda b: b.area())
        height, right = active.top, active.right
        self.place(cell, x, y)

        # gate bar under the fingers
        centres = [(a + b) / 2 for a, b in fingers]
        self.rect("GatPoly", x + centres[0] - 0.18, y - 0.64, x + centres[-1] + 0.18, y - 0.18)
        for c in centres:
            self.rect("Cont", x + c - 0.08, y - 0.48, x + c + 0.08, y - 0.32)
        self.rect("Metal1", x - 1.5, y - 0.56, x + centres[-1] + 0.13, y - 0.24)
        self.square("Metal1", x - 1.5, y - 0.4, 0.42)

        # source strips joined on Metal1 above the device
        even = strips[0::2]
        odd = strips[1::2]
        joined = strips if tied else even
        for a, b in joined:
            self.rect("Metal1", x + a, y + height - 0.1, x + b, y + height + 0.55)
        self.rect("Metal1", x - 0.6, y + height + 0.25, x + joined[-1][1], y + height + 0.55)
        self.square("Metal1", x - 0.6, y + height + 0.4, 0.42)
        exits = {"g": (x - 1.5, y - 0.4), "s": (x - 0.6, y + height + 0.4)}
        if tied:
            return exits

        # drain strips joined on Metal2 above the source bar
        stops = [0.35 + 0.6 * k for k in range(int((height - 0.7) / 0.6) + 1)] if height >= 0.7 else [height / 2]
        for a, b in odd:
            c = (a + b) / 2
            for s in stops:
                self.rect("Metal1", x + c - 0.145, y + s - 0.21, x + c + 0.145, y + s + 0.21)
                self.square("Via1", x + c, y + s, 0.19)
                self.square("Metal2", x + c, y + s, 0.42)
            self.rect("Metal2", x + c - 0.21, y + stops[0] - 0.21, x + c + 0.21, y + height + 1.16)
        first = (odd[0][0] + odd[0][1]) / 2
        self.rect("Metal2", x + first - 0.21, y + height + 0.74, x + right + 0.6, y + height + 1.16)
        self.square("Metal2", x + right + 0.6, y + height + 0.95, 0.42)
        exits["d"] = (x + right + 0.6, y + height + 0.95)
        exits["right"] = x + right
        return exits

    def resistor(self, length, x, y):
        """Straight rppd with its body from (x, y) upward. Returns its two pad centres."""
        cell = self.canvas.pcell("rppd", w="0.5u", l=f"{length}u", b=0)
        self.place(cell, x, y)
        bottom, top = (x + 0.25, y - 0.28), (x + 0.25, y + length + 0.28)
        for px, py in (bottom, top):
            self.square("Via1", px, py, 0.19)
            self.square("Metal2", px, py, 0.42)
        return bottom, top

    def caps(self, unit, count, x, y, rail):
        """Block of cap_cmim units sharing one bottom plate. Returns its Metal5 box."""
        cell = self.canvas.pcell("cmim", w=f"{unit}u", l=f"{unit}u")
        plate = boxes(self.canvas.layout, cell, "TopMetal1")[0]
        rows = 1 if count == 1 else 2
        columns = count // rows
        pitch = unit + 1.2
        for i in range(columns):
            for j in range(rows):
                self.place(cell, x + 0.6 + i * pitch, y + 0.6 + j * pitch)
        width, height = columns * pitch, rows * pitch
        left = x + 0.6 + plate.left
        right = x + 0.6 + (columns - 1) * pitch + plate.right
        if right - left < 1.64:
            middle = (left + right) / 2
            left, right = middle - 0.82, middle + 0.82
        bottom = y + 0.6 + plate.bottom
        top = y + 0.6 + (rows - 1) * pitch + plate.top
        if rail == "n":
            self.rect("TopMetal1", left, N_RAIL[0] + 1.0, right, top)
        else:
            self.rect("TopMetal1", left, bottom, right, P_RAIL[1] - 1.0)
        return width, height


def boxes(layout, cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*LAYER[layer]))
    while not iterator.at_end():
        if not iterator.shape().is_text():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


# ------------------------------------------------------------------------------
# Columns between the rails
# ------------------------------------------------------------------------------

def column(half, cx, device, cap_unit, cap_count, resistors, roles):
    """One column: upper capacitor (to p), device and resistors, lower capacitor (to n).

    device: (w, ng, l, tied). roles maps 'g', 's', 'd' to 'up', 'down' or a bus.
    resistors: [(length, 'g'|'s'|'d', bus)] for the left and right resistor.
    """
    w, ng, l, tied = device
    x_device = cx + 2.1
    exits = half.mos("nmos", w, l, ng, x_device, SWITCH_Y, tied=tied)
    tracks = {"g": exits["g"], "s": exits["s"]}
    if not tied:
        track_c = exits["right"] + 1.4
        half.hwire("Metal2", exits["d"][0], track_c, exits["d"][1], 0.4)
        tracks["d"] = (track_c, exits["d"][1])

    block_width, block_height = half.caps(cap_unit, cap_count, cx, CAP_R_Y, "n")
    half.caps(cap_unit, cap_count, cx, CAP_L_Y, "p")
    land = max(block_width, max(t[0] for t in tracks.values()) + 0.5 - cx)
    cap_r_top = CAP_R_Y + block_height
    half.rect("Metal5", cx, cap_r_top - 0.6, cx + land, cap_r_top)
    half.rect("Metal5", cx, CAP_L_Y, cx + land, CAP_L_Y + 0.6)

    # resistors above the device, the right one raised so their Metal2 runs pass
    spans = {t: [tracks[t][1], tracks[t][1]] for t in tracks}
    for index, (length, terminal, bus) in enumerate(resistors):
        rx, ry = x_device + 1.4 * index, RES_Y + 1.2 * index
        bottom, top = half.resistor(length, rx, ry)
        tx = tracks[terminal][0]
        half.hwire("Metal2", bottom[0], tx, bottom[1], 0.42)
        layer = "Metal4" if roles[terminal] not in ("up", "down") else "Metal5"
        half.via(tx, bottom[1], "Metal2", layer)
        spans[terminal][1] = max(spans[terminal][1], bottom[1])
        half.vwire("Metal2", top[0], top[1], bus_y(bus))
        half.via(top[0], bus_y(bus), "Metal2", "Metal3")

    for terminal, role in roles.items():
        tx, ty = tracks[terminal]
        start = "Metal1" if terminal in ("g", "s") else "Metal2"
        low, high = spans[terminal]
        if role == "up":
            half.via(tx, ty, start, "Metal5")
            half.vwire("Metal5", tx, low, CAP_L_Y + 0.3, 0.6)
        elif role == "down":
            half.via(tx, ty, start, "Metal5")
            half.vwire("Metal5", tx, cap_r_top - 0.3, high, 0.6)
        else:
            half.via(tx, ty, start, "Metal4")
            half.vwire("Metal4", tx, ty, bus_y(role))
            half.via(tx, bus_y(role), "Metal3", "Metal4")
    return cx + land + COL_GAP


def ladder(half, cx):
    """Varactor gate ladder: vvar, 20 kOhm, ga2, 20 kOhm, ga3, 2 x 50 kOhm, vss."""
    pads = []
    for index, length in enumerate((38, 38, 96, 96)):
        pads.append(half.resistor(length, cx + 0.5 + 2.2 * index, RES_Y))
    (b1, t1), (b2, t2), (b3, t3), (b4, t4) = pads
    for (px, py), bus in ((t1, "vvar"), (t2, "ga2")):
        half.vwire("Metal2", px, py, bus_y(bus))
        half.via(px, bus_y(bus), "Metal2", "Metal3")
    for (px, py), bus in ((b1, "ga2"), (b2, "ga3"), (b3, "ga3")):
        half.hwire("Metal2", px, px + 0.95, py)
        half.via(px + 0.95, py, "Metal2", "Metal4")
        half.vwire("Metal4", px + 0.95, py, bus_y(bus))
        half.via(px + 0.95, bus_y(bus), "Metal3", "Metal4")
    # the two 50 kOhm halves meet at the top, the lower end goes to the tie row
    half.hwire("Metal2", t3[0], t4[0], t4[1])
    half.hwire("Metal2", b4[0], b4[0] + 0.95, b4[1])
    half.via(b4[0] + 0.95, b4[1], "Metal1", "Metal2")
    half.vwire("Metal1", b4[0] + 0.95, TAP_Y + 0.39, b4[1])
    return cx + 0.5 + 2.2 * 4 + COL_GAP


def columns(half):
    """Ladder, varactors, trim and bank of one core. Returns the outer x."""
    cx = ladder(half, FIRST_COL)
    var_bus = {1: "vvar", 2: "ga2", 3: "ga3"}
    for section in (1, 2, 3):
        # the middle section is turned round to balance the tank nodes
        gate, channel = ("down", "up") if section == 2 else ("up", "down")
        cx = column(half, cx, (VARACTOR_W, 2, 0.5, True), VARACTOR_CAP, 1,
                    [(38, "g", var_bus[section]), (38, "s", "vctrl")],
                    {"g": gate, "s": channel})
    # trim bit k is 2^k unit columns, so that its off-state plate load scales with its weight
    for bit in (4, 3, 2, 1, 0):
        for unit in range(2 ** bit):
            cx = column(half, cx, (2, 1, 0.13, False), 1.5, 1,
                        [(19.2, "s", f"tb{bit}"), (19.2, "d", f"tb{bit}")],
                        {"g": f"tg{bit}", "s": "down", "d": "up"})
    for bit in (3, 2, 1, 0):
        for unit in range(2 ** bit):
            cx = column(half, cx, (BANK_SWITCH_W, 2, 0.13, False), BANK_CAP, 1,
                        [(100, "s", f"band{bit}"), (100, "d", f"band{bit}")],
                        {"g": f"bn{bit}", "s": "down", "d": "up"})
    return cx


# ------------------------------------------------------------------------------
# Cross-coupled core row
# ------------------------------------------------------------------------------

def core_row(half):
    """Pairs, self-switched sources and DC paths of one core. Returns the outer x."""
    devices = [
        ("da1", "nmos", 40, 10, {"d": "sa1", "g": "vdd", "s": "vss"}),
        ("sa1", "nmos", 30, 10, {"d": "sa1", "g": "ip", "s": "vss"}),
        ("na1", "nmos", 78, 26, {"d": "ip", "g": "in", "s": "sa1"}),
        ("na2", "nmos", 78, 26, {"d": "in", "g": "ip", "s": "sa2"}),
        ("sa2", "nmos", 30, 10, {"d": "sa2", "g": "in", "s": "vss"}),
        ("da2", "nmos", 40, 10, {"d": "sa2", "g": "vdd", "s": "vss"}),
        ("pa1", "pmos", 120, 40, {"d": "ip", "g": "in", "s": "vdd"}),
        ("pa2", "pmos", 120, 40, {"d": "in", "g": "ip", "s": "vdd"}),
    ]
    x = FIRST_COL + 1.5
    well_left = None
    for name, kind, w, ng, nets in devices:
        if kind == "pmos" and well_left is None:
            x += 2.0
            well_left = x - 3.0
            ntap(half, x - 2.2)
            x += 1.0
        exits = half.mos(kind, w, 0.13, ng, x, CORE_Y)
        for terminal, net in nets.items():
            ex, ey = exits[terminal]
            half.via(ex, ey, "Metal1" if terminal != "d" else "Metal2", "Metal4")
            half.vwire("Metal4", ex, ey, line_y(net))
            half.via(ex, line_y(net), "Metal3", "Metal4")
        x = exits["right"] + 3.5
        if kind == "pmos":
            ntap(half, x - 2.2)
            x += 1.0
    half.rect("NWell", well_left, CORE_Y - 0.7, x - 1.5, CORE_Y + 3.7)
    end = x

    # substrate ties and their return to vss
    tap_row(half, 6.5, end, CORE_TAP)
    half.via(VSS_TIE_X, CORE_TAP + 0.39, "Metal1", "Metal2")
    half.vwire("Metal2", VSS_TIE_X, CORE_TAP + 0.39, line_y("vss"))
    half.via(VSS_TIE_X, line_y("vss"), "Metal2", "Metal3")

    # Metal3 lines over the row
    starts = {"ip": P_STRIP[0] + 1.0, "in": N_STRIP[0] + 1.0, "sa1": SA_X[1], "sa2": SA_X[2],
              "vdd": -SPINE, "vss": -SPINE}
    for name in LINES:
        half.hwire("Metal3", starts[name], end, line_y(name))
    return end


def ntap(half, x):
    """Well tie beside the PMOS pair, returned to vdd."""
    cell = half.canvas.pcell("ntap1", w="1u", l="3u")
    half.place(cell, x - 0.5, CORE_Y)
    half.via(x, CORE_Y + 1.5, "Metal1", "Metal4")
    half.vwire("Metal4", x, CORE_Y + 1.5, line_y("vdd"))
    half.via(x, line_y("vdd"), "Metal3", "Metal4")


def tap_row(half, x0, x1, y):
    """Horizontal ptap1 strip with its Metal1, from local x0 to x1."""
    length = round(x1 - x0, 2)
    cell = half.canvas.pcell("ptap1", w="0.78u", l=f"{length}u")
    half.place(cell, x1, y, rotate=90)


# ------------------------------------------------------------------------------
# Tank rails and the spine-side strips of one half
# ------------------------------------------------------------------------------

def rails(half, end, top):
    tank_p, tank_n = half.nets["p"], half.nets["n"]
    half.rect("TopMetal1", N_STRIP[0], N_RAIL[0], end + 4.0, N_RAIL[1])
    half.rect("TopMetal1", P_STRIP[0], P_RAIL[0], end, P_RAIL[1])
    half.rect("TopMetal1", P_STRIP[0], P_RAIL[0], P_STRIP[1], top)
    half.rect("TopMetal2", N_STRIP[0], N_RAIL[0], N_STRIP[1], top)
    middle = (N_STRIP[0] + N_STRIP[1]) / 2
    half.via(middle, 1.5, "TopMetal1", "TopMetal2")

    # outer ends, where the coil is connected
    half.rect("TopMetal2", end + 2.0, N_RAIL[0], end + 4.0, P_RAIL[0] - 4.0)
    half.via(end + 3.0, 1.5, "TopMetal1", "TopMetal2")
    half.label("TopMetal1", end - 1.0, (P_RAIL[0] + P_RAIL[1]) / 2, tank_p)
    half.label("TopMetal2", end + 3.0, P_RAIL[0] - 6.0, tank_n)

    # core lines to the tank strips, source lines to the coupling strips
    half.via((P_STRIP[0] + P_STRIP[1]) / 2, line_y("ip"), "Metal3", "TopMetal1")
    half.via(middle, line_y("in"), "Metal3", "TopMetal2")
    for k in (1, 2):
        half.via(SA_X[k], line_y(f"sa{k}"), "Metal3", "Metal5")


def buses(half, end, common_from, trim_from):
    for name in BUSES:
        if name.startswith("tg") or name.startswith("tb"):
            start = trim_from[name]
        else:
            start = common_from
        half.hwire("Metal3", start, end, bus_y(name))


# ------------------------------------------------------------------------------
# Spine: code inverters, trim crossings, coupling capacitors, ports
# ------------------------------------------------------------------------------

def inverter(spine, x, input_net, output_net, input_y, output_y, fingers=1):
    nexit = spine.mos("nmos", fingers, 0.13, fingers, x, 30.0)
    pexit = spine.mos("pmos", 2 * fingers, 0.13, fingers, x, 35.0)
    spine.vwire("Metal1", x - 1.5, nexit["g"][1], pexit["g"][1])
    spine.vwire("Metal2", nexit["d"][0], nexit["d"][1], pexit["d"][1])
    spine.via(pexit["g"][0], pexit["g"][1], "Metal1", "Metal4")
    spine.vwire("Metal4", pexit["g"][0], pexit["g"][1], input_y)
    spine.via(pexit["g"][0], input_y, "Metal3", "Metal4")
    spine.via(pexit["d"][0], pexit["d"][1], "Metal2", "Metal4")
    spine.vwire("Metal4", pexit["d"][0], pexit["d"][1], output_y)
    spine.via(pexit["d"][0], output_y, "Metal3", "Metal4")

    # sources to the tie row and to the vdd line
    sx, sy = nexit["s"]
    spine.via(sx, sy, "Metal1", "Metal2")
    spine.vwire("Metal2", sx, TAP_Y + 0.39, sy)
    spine.via(sx, TAP_Y + 0.39, "Metal1", "Metal2")
    sx, sy = pexit["s"]
    spine.via(sx, sy, "Metal1", "Metal2")
    spine.vwire("Metal2", sx, sy, line_y("vdd"))
    spine.via(sx, line_y("vdd"), "Metal2", "Metal3")
    return pexit


def well_tie(spine, x):
    cell = spine.canvas.pcell("ntap1", w="1u", l="2u")
    spine.place(cell, x - 0.5, 35.0)
    spine.via(x, 36.0, "Metal1", "Metal2")
    spine.vwire("Metal2", x, 36.0, line_y("vdd"))
    spine.via(x, line_y("vdd"), "Metal2", "Metal3")


def spine_cell(spine, extent):
    # common buses run straight across, the ladder's too, so both cores share it
    for name in BUSES:
        if name[:2] in ("tg", "tb"):
            continue
        spine.hwire("Metal3", -SPINE, SPINE, bus_y(name))
        if not name.startswith("bn") and name not in ("ga2", "ga3"):
            spine.label("Metal3", -SPINE + 1.0, bus_y(name), name)

    # trim codes change sides: core A's gate bus carries trimK, core B's carries tnK
    for bit in range(5):
        upper, lower = bus_y(f"tg{bit}"), bus_y(f"tb{bit}")
        spine.hwire("Metal3", -SPINE, -2.0, upper)
        spine.via(-2.0, upper, "Metal3", "Metal4")
        spine.hwire("Metal4", -2.0, 2.0, upper)
        spine.vwire("Metal4", 2.0, upper, lower)
        spine.via(2.0, lower, "Metal3", "Metal4")
        spine.hwire("Metal3", 2.0, SPINE, lower)
        spine.hwire("Metal3", -SPINE, -3.5, lower)
        spine.via(-3.5, lower, "Metal3", "Metal5")
        spine.vwire("Metal5", -3.5, upper, lower)
        spine.hwire("Metal5", -3.5, 3.5, upper)
        spine.via(3.5, upper, "Metal3", "Metal5")
        spine.hwire("Metal3", 3.5, SPINE, upper)
        spine.label("Metal3", 2.8, lower, f"trim{bit}")

    # code inverters: band codes on the left, trim codes on the right
    for bit in range(4):
        x = -24.0 + 4.5 * bit
        inverter(spine, x, f"band{bit}", f"bn{bit}", bus_y(f"band{bit}"), bus_y(f"bn{bit}"))
    # one finger a trim unit, so the row runs on past the spine into core B's half
    x = 6.0
    for bit in range(5):
        exits = inverter(spine, x, f"trim{bit}", f"tn{bit}", bus_y(f"tb{bit}"), bus_y(f"tg{bit}"), 2 ** bit)
        right = exits["right"]
        x = right + 3.69
    spine.rect("NWell", -26.5, 34.3, -6.5, 37.7)
    spine.rect("NWell", 3.5, 34.3, right + 2.69, 37.7)
    for x in (-26.0, -7.3, 4.5, right + 1.79):
        well_tie(spine, x)

    # substrate ties and the vss spine
    tap_row(spine, -extent, extent, TAP_Y)
    spine.via(0.0, TAP_Y + 0.39, "Metal1", "Metal2")
    spine.vwire("Metal2", 0.0, TAP_Y + 0.39, line_y("vss"))
    spine.via(0.0, line_y("vss"), "Metal2", "Metal3")
    spine.label("Metal1", -1.5, TAP_Y + 0.39, "vss")
    spine.label("Metal3", -1.5, line_y("vdd"), "vdd")


def coupling(spine):
    """Four coupling capacitors in the spine, one level each.

    Core A's sources couple to Q, core B's to the inverted I phase.
    """
    cell = spine.canvas.pcell("cmim", w="14.1u", l="14.1u")
    levels = [(-1, 1, "p"), (-1, 2, "n"), (1, 1, "n"), (1, 2, "p")]
    for index, (side, source, tank) in enumerate(levels):
        y0 = COUPLE_Y + 19.0 * index
        y = y0 + 7.05
        spine.place(cell, -7.05, y0)
        # bottom plate to this core's source strip
        reach = side * (SPINE + SA_X[source])
        spine.hwire("Metal5", reach, side * 7.0, y, 1.0)
        # top plate to the other core's tank strip
        target = -side
        if tank == "p":
            strip = target * (SPINE + (P_STRIP[0] + P_STRIP[1]) / 2)
            spine.hwire("TopMetal1", target * 6.5, strip + target * 1.0, y, 2.0)
        else:
            strip = target * (SPINE + (N_STRIP[0] + N_STRIP[1]) / 2)
            spine.hwire("TopMetal1", target * 6.5, target * 10.0, y, 2.0)
            spine.via(target * 9.0, y, "TopMetal1", "TopMetal2")
            spine.hwire("TopMetal2", target * 9.0, strip, y, 2.0)
    for side in (-1, 1):
        for source, index in ((1, 0 if side < 0 else 2), (2, 1 if side < 0 else 3)):
            y = COUPLE_Y + 19.0 * index + 7.05
            spine.vwire("Metal5", side * (SPINE + SA_X[source]), line_y(f"sa{source}"), y + 0.5, 0.6)
    return COUPLE_Y + 19.0 * 3 + 15.0


# ------------------------------------------------------------------------------
# Top
# ------------------------------------------------------------------------------

def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    canvas = Canvas(layout, top)
    cores = {
        "a": Half(canvas, -1, {"p": "ip", "n": "in"}),
        "b": Half(canvas, 1, {"p": "qp", "n": "qn"}),
    }
    spine = Half(canvas, 0, {})
    top_y = coupling(spine)
    extent = 0.0
    for half in cores.values():
        outer = max(columns(half), core_row(half))
        rails(half, outer, top_y)
        trim_from = {}
        for bit in range(5):
            trim_from[f"tg{bit}"] = -SPINE + (2.0 if half.side < 0 else 3.5)
            trim_from[f"tb{bit}"] = -SPINE + (3.5 if half.side < 0 else 2.0)
        buses(half, outer, -SPINE, trim_from)
        extent = max(extent, SPINE + outer + 4.0)
    spine_cell(spine, extent)
    layout.write(str(path))
    return top.dbbox()


def plot(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), 1200, 580, 0, 0, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser(description="Draws the QVCO core")
    parser.add_argument("--out", default=str(ROOT / "build/gds" / f"{CELL}.gds"))
    parser.add_argument("--png", help="also write a picture of the layout")
    options = parser.parse_args()
    pathlib.Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    box = draw(options.out)
    print(f"{CELL}: {box.width():.1f} x {box.height():.1f} um, {options.out}")
    if options.png:
        plot(options.out, options.png)


if __name__ == "__main__":
    main()
