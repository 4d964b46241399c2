#!/usr/bin/env python3
"""Draws the small GDS cases of layout/rules.py into a folder."""

import pathlib
import sys

import gdstk

ACTIV, PSD, METAL1 = (1, 0), (14, 0), (8, 0)

# (layer, wide width, neighbour width, length, space)
WIDE = {
    "metal1": ((8, 0), 0.4, 0.2, 5.0, 0.22),
    "metal2": ((10, 0), 0.5, 0.2, 5.0, 0.24),
    "metal3": ((30, 0), 0.5, 0.2, 5.0, 0.24),
    "metal4": ((50, 0), 0.5, 0.2, 5.0, 0.24),
    "metal5": ((67, 0), 0.5, 0.2, 5.0, 0.24),
    "metal1_10um": ((8, 0), 12.0, 0.2, 15.0, 0.6),
    "metal2_10um": ((10, 0), 12.0, 0.2, 15.0, 0.6),
    "topmetal2": ((134, 0), 6.0, 2.0, 60.0, 5.0),
}
UNDER = 0.01


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x, y):
    box(cell, ACTIV, x, y, x + 1.0, y + 1.0)
    box(cell, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)


def nplus(cell, x, y):
    box(cell, ACTIV, x, y, x + 1.0, y + 1.0)


def write(cell, folder, name):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = pathlib.Path(folder) / f"{name}.gds"
    library.write_gds(path)
    return path


def pair(layer, wide, narrow, length, space, vertical, flipped):
    """A wide line and a narrow one beside it, space apart over their whole length."""
    cell = gdstk.Cell("case")
    tie(cell, -20.0, -20.0)
    spans = [(0.0, wide), (wide + space, wide + space + narrow)]
    if flipped:
        spans = [(0.0, narrow), (narrow + space, narrow + space + wide)]
    for low, high in spans:
        if vertical:
            box(cell, layer, low, 0.0, high, length)
        else:
            box(cell, layer, 0.0, low, length, high)
    return cell


def cases(folder):
    """{name: (path, expected exit code)}: 0 clean, 1 a violation, 2 nothing to measure."""
    made = {}

    # LU.b: N+ whose far edge is 19 or 21 um from the tie
    for distance, code in ((19.0, 0), (21.0, 1)):
        cell = gdstk.Cell("case")
        nplus(cell, 0.0, 0.0)
        tie(cell, distance, 0.0)
        box(cell, METAL1, 0.0, 5.0, 1.0, 6.0)
        made[f"tie_{distance:g}um"] = (write(cell, folder, f"tie_{distance:g}um"), code)
    cell = gdstk.Cell("case")
    nplus(cell, 0.0, 0.0)
    box(cell, METAL1, 0.0, 5.0, 1.0, 6.0)
    made["no_tie"] = (write(cell, folder, "no_tie"), 1)

    # wide lines at their space and 10 nm under it, in both orders and both directions
    for index, (name, (layer, wide, narrow, length, space)) in enumerate(WIDE.items()):
        vertical, flipped = index % 2 == 0, index % 4 >= 2
        for suffix, gap, code in (("at", space, 0), ("under", space - UNDER, 1)):
            cell = pair(layer, wide, narrow, length, round(gap, 4), vertical, flipped)
            made[f"{name}_{suffix}"] = (write(cell, folder, f"{name}_{suffix}"), code)

    # lines that the wide rules leave alone: not wider than the limit, or a run of 1 um
    made["metal1_0p3_wide"] = (write(pair((8, 0), 0.3, 0.2, 5.0, 0.18, True, False), folder, "metal1_0p3_wide"), 0)
    made["metal2_short_run"] = (write(pair((10, 0), 0.5, 0.2, 1.0, 0.21, False, False), folder, "metal2_short_run"), 0)

    # nothing that can be measured
    cell = gdstk.Cell("case")
    box(cell, METAL1, 0.0, 0.0, 1.0, 1.0)
    made["no_activ"] = (write(cell, folder, "no_activ"), 2)
    cell = gdstk.Cell("case")
    tie(cell, 0.0, 0.0)
    made["no_metal"] = (write(cell, folder, "no_metal"), 2)
    cell = gdstk.Cell("case")
    tie(cell, 0.0, 0.0)
    cell.add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=10))
    made["slanted_metal2"] = (write(cell, folder, "slanted_metal2"), 2)
    garbled = pathlib.Path(folder) / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    made["garbled"] = (garbled, 2)
    made["missing"] = (pathlib.Path(folder) / "missing.gds", 2)
    return made


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    folder.mkdir(parents=True, exist_ok=True)
    for name, (path, code) in cases(folder).items():
        print(f"{name}: {path} (exit {code})")
