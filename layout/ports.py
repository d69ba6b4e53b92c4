"""Writes the m3 trunk under every port label of the drawn leaves as Tcl, for layout/cgm_bias.tcl.

Usage: ports.py OUT.tcl LEAF.gds ...
Each line sets trunk_of(CELL,NET) to {x1 y1 x2 y2} in um, in the leaf's own coordinates,
bbox_of(CELL) to the leaf's bounding box and met4_of(CELL) to the boxes of its met4 that reach into
the strip of trunks, which the top cell's straps must clear. Needs KLayout's Python module.
"""

import sys
from pathlib import Path

import klayout.db as db

MET3 = (70, 20)
MET4 = (71, 20)
MET3_LABEL = (70, 5)


class PortError(Exception):
    pass


def trunks(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    metal = layout.find_layer(*MET3)
    labels = layout.find_layer(*MET3_LABEL)
    if metal is None or labels is None:
        raise PortError(f"{path}: no met3 or no met3 label")
    region = db.Region(cell.begin_shapes_rec(metal)).merged()
    found = {}
    for shape in cell.shapes(labels).each():
        if not shape.is_text():
            continue
        text = shape.text
        point = db.Point(text.x, text.y)
        pieces = [polygon for polygon in region.each() if polygon.inside(point)]
        if len(pieces) != 1:
            raise PortError(f"{path}: label {text.string} lies on {len(pieces)} met3 pieces")
        box = pieces[0].bbox()
        if text.string in found:
            raise PortError(f"{path}: label {text.string} twice")
        found[text.string] = [value * layout.dbu for value in (box.left, box.bottom, box.right, box.top)]
    if not found:
        raise PortError(f"{path}: no port labels")
    bbox = cell.bbox()
    strip = max(box[2] for box in found.values()) / layout.dbu + 1000
    met4 = []
    index = layout.find_layer(*MET4)
    if index is not None:
        for polygon in db.Region(cell.begin_shapes_rec(index)).each():
            box = polygon.bbox()
            if box.left < strip:
                met4.append([value * layout.dbu for value in (box.left, box.bottom, box.right, box.top)])
    return found, [value * layout.dbu for value in (bbox.left, bbox.bottom, bbox.right, bbox.top)], met4


def tcl(cell, found, bbox, met4):
    numbers = lambda values: " ".join(f"{value:.3f}" for value in values)
    lines = [f"set bbox_of({cell}) {{{numbers(bbox)}}}"]
    lines.append(f"set met4_of({cell}) {{" + " ".join(f"{{{numbers(box)}}}" for box in met4) + "}")
    lines += [f"set trunk_of({cell},{net}) {{{numbers(box)}}}" for net, box in sorted(found.items())]
    return lines


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: ports.py OUT.tcl LEAF.gds ...")
    lines = []
    for name in arguments[1:]:
        path = Path(name)
        lines += tcl(path.stem, *trunks(path))
    Path(arguments[0]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PortError as error:
        raise SystemExit(f"ports.py: {error}")
