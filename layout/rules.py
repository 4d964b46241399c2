#!/usr/bin/env python3
"""Measures two kit rules on a GDS: LU.b and the space beside wide metal."""

import argparse
import sys

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_REACH = 20.0   # um, LU.b

# WIDE METAL
# Per layer: (wider than, parallel run above, space), all in um.
LOWER = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
WIDE_METAL = [
    ("Metal1", (8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), LOWER),
    ("Metal3", (30, 0), LOWER),
    ("Metal4", (50, 0), LOWER),
    ("Metal5", (67, 0), LOWER),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]

PRECISION = 1e-4
SLACK = 0.001      # a shape exactly at a limit passes


class Unreadable(Exception):
    pass


def load(path, name=None):
    try:
        library = gdstk.read_gds(path)
    except (OSError, RuntimeError, ValueError) as error:
        raise Unreadable(f"cannot read {path}: {error}")
    tops = {cell.name: cell for cell in library.top_level()}
    if name is None:
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells, name one with --cell")
        name = next(iter(tops))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise Unreadable(f"{path}: no cell {name}")
    return cells[name]


def polygons(cell, layer):
    found = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return gdstk.boolean(found, [], "or", precision=PRECISION) if found else []


def where(box):
    (x0, y0), (x1, y1) = box
    return f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})"


# LU.b
def latchup(cell):
    """Every part of an N+ area outside NWell lies within 20 um of a tie (P+ Activ outside NWell)."""
    activ = polygons(cell, ACTIV)
    if not activ:
        raise Unreadable("no Activ (1/0) to measure LU.b on")
    psd, nwell = polygons(cell, PSD), polygons(cell, NWELL)
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not", precision=PRECISION), nwell, "not", precision=PRECISION)
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and", precision=PRECISION), nwell, "not", precision=PRECISION)
    reach = gdstk.offset(ties, TIE_REACH + SLACK, join="round", tolerance=720, precision=PRECISION) if ties else []
    far = gdstk.boolean(nplus, reach, "not", precision=PRECISION)
    return [f"LU.b: N+ area {where(piece.bounding_box())} lies more than {TIE_REACH:g} um from a substrate tie"
            for piece in far if piece.area() > SLACK ** 2]


# SPACE BESIDE WIDE METAL
def manhattan(shapes, name):
    for shape in shapes:
        points = shape.points
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            if abs(x0 - x1) > PRECISION and abs(y0 - y1) > PRECISION:
                raise Unreadable(f"{name}: an edge at ({x0:.3f}, {y0:.3f}) is not horizontal or vertical")


def swept(shape, reach, axis):
    """The shape swept by reach both ways along x (axis 0) or y (axis 1)."""
    parts = []
    for sign in (-1, 1):
        part = shape.copy()
        part.translate((sign * reach, 0) if axis == 0 else (0, sign * reach))
        parts.append(part)
    points = shape.points
    for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
        if axis == 0 and abs(x0 - x1) <= PRECISION and abs(y0 - y1) > PRECISION:
            parts.append(gdstk.rectangle((x0 - reach, min(y0, y1)), (x0 + reach, max(y0, y1))))
        if axis == 1 and abs(y0 - y1) <= PRECISION and abs(x0 - x1) > PRECISION:
            parts.append(gdstk.rectangle((min(x0, x1), y0 - reach), (max(x0, x1), y0 + reach)))
    return gdstk.boolean(parts, [], "or", precision=PRECISION)


def overlaps(a, b, margin=0.0):
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    return ax0 <= bx1 + margin and bx0 <= ax1 + margin and ay0 <= by1 + margin and by0 <= ay1 + margin


def wide_spacing(cell):
    found, seen = [], False
    for name, layer, classes in WIDE_METAL:
        shapes = polygons(cell, layer)
        if not shapes:
            continue
        seen = True
        manhattan(shapes, name)
        boxes = [shape.bounding_box() for shape in shapes]
        for wider, run, space in classes:
            eroded = gdstk.offset(shapes, -(wider / 2 + SLACK), precision=PRECISION)
            wide = gdstk.offset(eroded, wider / 2 + SLACK, precision=PRECISION) if eroded else []
            for line in wide:
                box = line.bounding_box()
                middle = ((box[0][0] + box[1][0]) / 2, (box[0][1] + box[1][1]) / 2)
                owners = [index for index, shape in enumerate(shapes)
                          if overlaps(boxes[index], box) and gdstk.boolean(shape, line, "and", precision=PRECISION)]
                near = [shapes[index] for index, other in enumerate(boxes)
                        if index not in owners and overlaps(other, box, space)]
                if not near:
                    continue
                for axis in (0, 1):
                    band = swept(line, space - SLACK, axis)
                    for piece in gdstk.boolean(band, near, "and", precision=PRECISION):
                        (x0, y0), (x1, y1) = piece.bounding_box()
                        length = (y1 - y0) if axis == 0 else (x1 - x0)
                        if length > run + SLACK:
                            found.append(f"{name}: space under {space:g} um beside a line wider than {wider:g} um "
                                         f"over a run of {length:.3f} um, {where(piece.bounding_box())} "
                                         f"(line at {middle[0]:.3f}, {middle[1]:.3f})")
    if not seen:
        raise Unreadable("no Metal1 to Metal5 or TopMetal2 shapes to measure")
    return found


def main():
    parser = argparse.ArgumentParser(description="LU.b and the wide-metal spacing, measured on a GDS; "
                                     "exit 1 on a violation, 2 on a file or layer that can't be measured.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    arguments = parser.parse_args()
    try:
        cell = load(arguments.gds, arguments.cell)
        violations = latchup(cell) + wide_spacing(cell)
    except Unreadable as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    for violation in violations:
        print(violation)
    print(f"{arguments.gds}: {len(violations)} violations of LU.b and the wide-metal spacing")
    sys.exit(1 if violations else 0)


if __name__ == "__main__":
    main()
