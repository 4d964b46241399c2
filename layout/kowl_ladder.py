#!/usr/bin/env python3
"""Draws the ladder of circuits/kowl_ladder.sp into build/gds/kowl_ladder.gds (run it under klayout's Python)."""

import argparse
import math
import os
import pathlib
import sys
import tempfile

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "circuits"))
import gen_ladder as ladder  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)
PIN_TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# PLACEMENT
# Each bit has its steering pair in one column and its series and shunt units in the column mirrored about
# the centre, so every bit and the termination have their centroid at the array's centre.
ROW_B = ["dum0", "sti1", "ser4", "sti0", "ser5", "sti2", "ser3", "ter1", "sti3", "ser2", "sti5", "ser0", "sti4", "ser1", "dum1"]
ROW_A = ["dum2", "std1", "shu4", "std0", "shu5", "std2", "shu3", "ter2", "std3", "shu2", "std5", "shu0", "std4", "shu1", "dum3"]

# UNIT SLOT, in the unit's own frame: active area from (0, 0), exits on Metal1 at the slot's top
GAP = 0.94            # between the active areas of two columns
SLOT_TOP = 10.0       # room for a unit 10% wider than the nominal one
SLOT_BOTTOM = -0.9
STACK_Y = 9.4         # Via1 and Via2 onto a steering gate
EXIT_X = {"S": 0.15, "G": 3.0, "D": 6.0}
DROP = 0.28           # Metal1 exits and drops
VIA = 0.19

# STRAPS
# At most 10 uA flows in any ladder net, so the width is set for a small drop along the array (0.6 um of
# Metal2 over 270 um is about 40 ohm, 0.4 mV at 10 uA), not for current density.
STRAP_WIDE = 0.6
STRAP = 0.3
STRAP_SPACE = 0.36    # above the 0.24 um needed beside Metal2 wider than 0.39 um
WIDE_NETS = {"IOUTL", "DUMPL", "LIFT", "VG"}
CHANNEL = ["IOUTL", "LIFT", "n5", "n4", "n3", "n2", "n1", "n0", "t0", "VG",
           "m5", "m4", "m3", "m2", "m1", "m0", "DUMPL"]

# SUBSTRATE TIE ROWS (Activ in pSD), relative to the nearest row's active edge
TIE_NEAR = 1.5
TIE_HEIGHT = 0.4

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, VIA1, x, y, VIA)


def via2(cell, x, y):
    square(cell, VIA2, x, y, VIA)
    rect(cell, METAL2, x - 0.17, y - 0.25, x + 0.17, y + 0.25)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=PIN_TEXT[layer][0], texttype=PIN_TEXT[layer][1]))


# KIT DEVICES
class Kit:
    """The kit's KLayout PCells, made one at a time in one layout and copied into gdstk cells."""

    def __init__(self):
        sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
        import pya

        # The kit writes and then deletes its preprocessed PCell code under the temporary directory,
        # always under the same names, so two builds at once (the planted faults) race on one file.
        with tempfile.TemporaryDirectory(prefix="kowl_pcells_") as private:
            tempfile.tempdir = private
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
            finally:
                tempfile.tempdir = None
        self.pya = pya
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def device(self, kind, w, l, ng):
        key = (kind, round(w, 4), round(l, 4), ng)
        if key in self.cells:
            return self.cells[key]
        pya = self.pya
        variant = self.layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        if variant is None:
            sys.exit(f"kowl_ladder: the kit made no {kind} cell for w={w} l={l} ng={ng}")
        flat = self.layout.create_cell(f"{kind}_flat")
        flat.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        flat.flatten(True)
        cell = gdstk.Cell(f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p"))
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for shape in flat.shapes(index).each():
                if shape.is_text():
                    continue
                polygon = shape.dpolygon
                cell.add(gdstk.Polygon([(point.x, point.y) for point in polygon.each_point_hull()],
                                       layer=info.layer, datatype=info.datatype))
        self.cells[key] = cell
        return cell


def shapes(cell, layer):
    return sorted((polygon.bounding_box() for polygon in cell.polygons
                   if (polygon.layer, polygon.datatype) == layer), key=lambda box: box[0][0])


# UNIT
def unit_cell(kit, width, dummy=False):
    """One ladder unit with its gate bar, joined sources and Metal1 exits at the slot's top."""
    device = kit.device("nmos", width, ladder.UNIT_L, ladder.UNIT_NG)
    (_, _), (_, height) = max(shapes(device, ACTIV), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    gates = shapes(device, GATPOLY)
    strips = [(box[0][0] + box[1][0]) / 2 for box in shapes(device, METAL1)]
    if len(gates) != 2 or len(strips) != 3:
        sys.exit("kowl_ladder: the unit must be the kit's two-finger nmos")
    if height + 0.98 > STACK_Y - 0.3:
        sys.exit(f"kowl_ladder: a unit {width} um wide does not fit its slot")
    source_left, drain, source_right = strips

    cell = gdstk.Cell(f"unit_w{width:g}{'_dummy' if dummy else ''}".replace(".", "p"))
    cell.add(gdstk.Reference(device))

    # gate bar joining both fingers, contacted under the gate exit
    rect(cell, GATPOLY, gates[0][0][0], height + 0.10, gates[1][1][0], height + 0.50)
    gate_x = EXIT_X["G"]
    for offset in (-0.34, 0.0, 0.34):
        square(cell, CONT, gate_x + offset, height + 0.30, 0.16)
    rect(cell, METAL1, gate_x - 0.55, height + 0.15, gate_x + 0.55, height + 0.45)
    rect(cell, METAL1, gate_x - DROP / 2, height + 0.15, gate_x + DROP / 2, SLOT_TOP)

    # sources joined below the active area
    for x in (source_left, source_right):
        rect(cell, METAL1, x - 0.08, -0.62, x + 0.08, 0.0)
    rect(cell, METAL1, source_left - 0.08, -0.62, source_right + 0.08, -0.34)
    rect(cell, METAL1, EXIT_X["S"] - DROP / 2, height - 0.2, EXIT_X["S"] + DROP / 2, SLOT_TOP)

    # drain, moved left above the gate bar so that the mirrored row's exits fall between these
    rect(cell, METAL1, drain - DROP / 2, height - 0.2, drain + DROP / 2, height + 0.98)
    rect(cell, METAL1, EXIT_X["D"] - DROP / 2, height + 0.70, drain + DROP / 2, height + 0.98)
    rect(cell, METAL1, EXIT_X["D"] - DROP / 2, height + 0.70, EXIT_X["D"] + DROP / 2, SLOT_TOP)

    if dummy:
        rect(cell, METAL1, EXIT_X["S"] - DROP / 2, SLOT_TOP - 0.3, EXIT_X["D"] + DROP / 2, SLOT_TOP)
        rect(cell, METAL1, EXIT_X["S"] - DROP / 2, -TIE_NEAR, EXIT_X["S"] + DROP / 2, -0.34)
    return cell


def unit_nets(name):
    """(source, gate, drain) of a unit, as circuits/gen_ladder.py connects it."""
    role, index = name[:3], int(name[3:])
    above = "LIFT" if index == ladder.BITS - 1 else f"n{index + 1}"
    return {
        "ser": (above, "VG", f"n{index}"),
        "shu": (f"n{index}", "VG", f"m{index}"),
        "sti": (f"m{index}", f"gi{index}", "IOUTL"),
        "std": (f"m{index}", f"gd{index}", "DUMPL"),
        "ter": ("n0", "VG", "t0") if index == 1 else ("t0", "VG", "DUMPL"),
        "dum": ("VSS", "VSS", "VSS"),
    }[role]


# SWITCHES
# One block under each steering column: NMOS and PMOS of both transmission gates and both pull-downs.
# Entries are (name, kind, x, left net, right net, gate net); x is from the column's left edge.
SWITCHES = [
    ("swi{k}tn", "nmos", 0.5, "VG", "gi", "S"),
    ("swi{k}pd", "nmos", 4.0, "gi", "VSS", "SB"),
    ("swi{k}tp", "pmos", 6.5, "gi", "VG", "SB"),
    ("swd{k}tp", "pmos", 10.5, "VG", "gd", "S"),
    ("swd{k}tn", "nmos", 12.5, "gd", "VG", "SB"),
    ("swd{k}pd", "nmos", 15.5, "gd", "VSS", "S"),
]
NTAP_X = 8.6
SWITCH_TRACKS = ["VG", "gi", "gd"]          # top down, under the lower tie row
GATE_TRACKS = ["S", "SB"]                   # top down, under the switches


def draw(kit):
    top = gdstk.Cell("kowl_ladder")
    if sum(name.startswith("dum") for name in ROW_A + ROW_B) != ladder.DUMMIES:
        sys.exit("kowl_ladder: the rows hold another number of dummies than the netlist")
    nominal = unit_cell(kit, ladder.UNIT_W)
    columns = len(ROW_B)
    pitch = snap(max(box[1][0] for box in shapes(nominal.references[0].cell, ACTIV)) + GAP)
    active_width = pitch - GAP
    vias = {}      # net: [(x, y)] of Via1 onto its channel strap

    # CHANNEL STRAPS, bottom up
    track_y = {}
    y = SLOT_TOP + 0.5
    for net in CHANNEL:
        width = STRAP_WIDE if net in WIDE_NETS else STRAP
        track_y[net] = snap(y + width / 2)
        y += width + STRAP_SPACE
    row_a = snap(y - STRAP_SPACE + 0.5 + SLOT_TOP)

    # UNITS
    cells = {}
    stacks = {}    # steering gate net: (x, y) of its Via2
    for row, names in (("B", ROW_B), ("A", ROW_A)):
        for column, name in enumerate(names):
            width = ladder.UNIT_W
            dummy = name.startswith("dum")
            key = (width, dummy)
            if key not in cells:
                cells[key] = unit_cell(kit, width, dummy)
            x0 = column * pitch
            if row == "B":
                top.add(gdstk.Reference(cells[key], (x0, 0)))
                place = lambda x, y: (x0 + x, y)  # noqa: E731
            else:
                top.add(gdstk.Reference(cells[key], (x0 + active_width, row_a), rotation=math.pi))
                place = lambda x, y: (x0 + active_width - x, row_a - y)  # noqa: E731
            if dummy:
                continue
            for terminal, net in zip("SGD", unit_nets(name)):
                x, edge = place(EXIT_X[terminal], SLOT_TOP)
                if net.startswith(("gi", "gd")):
                    stacks[net] = place(EXIT_X[terminal], STACK_Y)
                    continue
                y = track_y[net]
                rect(top, METAL1, x - DROP / 2, edge, x + DROP / 2, y + (0.15 if row == "B" else -0.15))
                via1(top, x, y)
                vias.setdefault(net, []).append((x, y))

    # STEERING GATE STACKS, Metal1 exit to Metal3
    for net, (x, y) in stacks.items():
        via1(top, x, y)
        via2(top, x, y)

    # SWITCHES
    switch_w, switch_l = ladder.SWITCH_W, ladder.SWITCH_L
    tie_b = -TIE_NEAR - TIE_HEIGHT / 2
    switch_track_y = {}
    y = tie_b - 0.25 - 0.5 - STRAP / 2
    for net in SWITCH_TRACKS:
        switch_track_y[net] = snap(y)
        y -= STRAP + STRAP_SPACE
    device_top = snap(y + STRAP / 2 + STRAP_SPACE - 0.6)
    device_y = snap(device_top - switch_w)
    gate_track_y = {}
    y = device_y - 1.2
    for net in GATE_TRACKS:
        gate_track_y[net] = snap(y)
        y -= STRAP + STRAP_SPACE

    nmos = kit.device("nmos", switch_w, switch_l, 1)
    pmos = kit.device("pmos", switch_w, switch_l, 1)
    pmos_width = max(box[1][0] for box in shapes(pmos, ACTIV))
    switch_vias = {}
    for column, name in enumerate(ROW_B):
        if not name.startswith("sti"):
            continue
        bit = name[3:]
        x0 = column * pitch
        local = {"gi": f"gi{bit}", "gd": f"gd{bit}", "S": f"S{bit}", "SB": f"SB{bit}", "VG": "VG", "VSS": "VSS"}
        gate_vias = {}
        for _, kind, dx, left, right, gate in SWITCHES:
            device = nmos if kind == "nmos" else pmos
            origin = x0 + dx
            top.add(gdstk.Reference(device, (origin, device_y)))
            strips = [(box[0][0] + box[1][0]) / 2 for box in shapes(device, METAL1)]
            poly = shapes(device, GATPOLY)[0]
            for x, net in zip((strips[0], strips[-1]), (left, right)):
                x += origin
                if net == "VSS":
                    rect(top, METAL1, x - DROP / 2, device_y + switch_w - 0.1, x + DROP / 2, tie_b)
                    continue
                y = switch_track_y[net]
                rect(top, METAL1, x - DROP / 2, device_y + switch_w - 0.1, x + DROP / 2, y + 0.15)
                via1(top, x, y)
                switch_vias.setdefault(local[net], []).append((x, y))

            # gate contact under the device, dropped to its code line
            gate_x = origin + (poly[0][0] + poly[1][0]) / 2
            rect(top, GATPOLY, origin + poly[0][0], device_y - 0.36, origin + poly[1][0], device_y + poly[0][1] + 0.01)
            rect(top, GATPOLY, gate_x - 0.15, device_y - 0.64, gate_x + 0.15, device_y - 0.34)
            square(top, CONT, gate_x, device_y - 0.49, 0.16)
            rect(top, METAL1, gate_x - DROP / 2, device_y - 0.67, gate_x + DROP / 2, device_y - 0.31)
            y = gate_track_y[gate]
            rect(top, METAL1, gate_x - DROP / 2, y - 0.15, gate_x + DROP / 2, device_y - 0.31)
            via1(top, gate_x, y)
            gate_vias.setdefault(gate, []).append(gate_x)

        # well and its tie for both PMOS
        # The well is tied to VG, not VDD. With no body effect the PMOS keeps the steering gate's DC path
        # to VG at 1.08 V and -40 C, where the NMOS half is below threshold.
        pmos_x = [x0 + dx for _, kind, dx, *_ in SWITCHES if kind == "pmos"]
        rect(top, NWELL, pmos_x[0] - 0.7, device_y - 1.0, pmos_x[-1] + pmos_width + 0.7, device_y + switch_w + 0.7)
        tie_x, tie_y = x0 + NTAP_X, device_y - 0.15
        rect(top, ACTIV, tie_x, tie_y, tie_x + 0.36, tie_y + 0.8)
        for dy in (0.2, 0.6):
            square(top, CONT, tie_x + 0.18, tie_y + dy, 0.16)
        y = switch_track_y["VG"]
        rect(top, METAL1, tie_x + 0.04, tie_y + 0.05, tie_x + 0.32, y + 0.15)
        via1(top, tie_x + 0.18, y)
        switch_vias["VG"].append((tie_x + 0.18, y))

        # local gate lines, one port each
        for gate, xs in gate_vias.items():
            y = gate_track_y[gate]
            rect(top, METAL2, min(xs) - 0.3, y - STRAP / 2, max(xs) + 0.3, y + STRAP / 2)
            label(top, METAL2, local[gate], min(xs) - 0.1, y)

        # steering gate lines up to their stacks
        for net in ("gi", "gd"):
            x, y = stacks[local[net]]
            y0 = switch_track_y[net]
            via2(top, x, y0)
            switch_vias.setdefault(local[net], []).append((x, y0))
            rect(top, METAL3, x - STRAP / 2, y0 - 0.25, x + STRAP / 2, y + 0.25)

    # VG from the channel down to the switches, over the termination column
    x = snap(ROW_B.index("ter1") * pitch + active_width / 2)
    for y in (track_y["VG"], switch_track_y["VG"]):
        via2(top, x, y)
    vias["VG"].append((x, track_y["VG"]))
    switch_vias["VG"].append((x, switch_track_y["VG"]))
    rect(top, METAL3, x - STRAP / 2, switch_track_y["VG"] - 0.25, x + STRAP / 2, track_y["VG"] + 0.25)

    # switch straps
    for net, points in switch_vias.items():
        xs = [x for x, _ in points]
        y = points[0][1]
        rect(top, METAL2, min(xs) - 0.3, y - STRAP / 2, max(xs) + 0.3, y + STRAP / 2)

    # VDD pin for the parent's port list, with nothing of the ladder on it
    y = switch_track_y["VG"]
    rect(top, METAL2, 0.0, y - STRAP / 2, 1.0, y + STRAP / 2)
    label(top, METAL2, "VDD", 0.5, y)

    # channel straps
    for net in CHANNEL:
        xs = [x for x, _ in vias[net]]
        width = STRAP_WIDE if net in WIDE_NETS else STRAP
        y = track_y[net]
        rect(top, METAL2, min(xs) - 0.3, y - width / 2, max(xs) + 0.3, y + width / 2)
        if net in ("IOUTL", "DUMPL", "LIFT", "VG"):
            label(top, METAL2, net, min(xs) - 0.1, y)

    # SUBSTRATE TIES, a row under row B and over row A, joined at both ends
    left, right = -1.5, columns * pitch - GAP + 1.5
    tie_a = row_a + TIE_NEAR + TIE_HEIGHT / 2
    for y in (tie_b, tie_a):
        rect(top, ACTIV, left, y - TIE_HEIGHT / 2, right, y + TIE_HEIGHT / 2)
        rect(top, PSD, left - 0.1, y - TIE_HEIGHT / 2 - 0.1, right + 0.1, y + TIE_HEIGHT / 2 + 0.1)
        rect(top, METAL1, left, y - 0.25, right, y + 0.25)
        count = int((right - left - 0.4) / 0.5)
        for index in range(count + 1):
            square(top, CONT, left + 0.2 + 0.08 + index * 0.5, y, 0.16)
    for x in (left, right - 0.5):
        rect(top, METAL1, x, tie_b, x + 0.5, tie_a)
    label(top, METAL1, "VSS", left + 0.25, tie_b)
    return top, pitch


def picture(gds, png):
    """A small picture of the layout in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1400, 240)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--output", default=str(ROOT / "build/gds/kowl_ladder.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/plots/ladder_layout.png"))
    arguments = parser.parse_args()

    kit = Kit()
    top, pitch = draw(kit)
    library = gdstk.Library("kowl", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    picture(output, pathlib.Path(arguments.png))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"kowl_ladder: {output}, {x1 - x0:.2f} x {y1 - y0:.2f} um, column pitch {pitch:.2f} um")


if __name__ == "__main__":
    main()
