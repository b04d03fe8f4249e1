"""Markers that Magic leaves out of the kit's poly resistors, added to a written GDS.

rppd and rhigh need EXTBlock (111/0) over the body and heads, rhigh also nSD (7/0),
and the kit's deck wants SalBlock 0.2 um from each rhigh head contact, which Magic's
generator draws at one head only. An rppd generator cell gets its marker in its own
coordinates; an rhigh gets its markers in the top cell, because Magic writes part of
its pSD in the parent.
"""

import argparse
import sys

import klayout.db as kdb

POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


class MarkerError(Exception):
    pass


def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def mark_rppd(layout, cell):
    block = layout.layer(*EXTBLOCK)
    if not cell.shapes(block).is_empty():
        return False
    grow = int(round(0.18 / layout.dbu))
    poly = region(layout, cell, POLY)
    if poly.is_empty():
        raise MarkerError(f"{cell.name} has no poly")
    cell.shapes(block).insert(poly.bbox().enlarged(grow, grow))
    return True


def rhigh_boxes(layout, top):
    """Where each rhigh generator cell is placed, in the top cell's coordinates."""
    boxes = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = layout.cell(iterator.inst_cell().cell_index())
        if cell.name.startswith("rhigh_"):
            boxes.append(cell.bbox().transformed(iterator.trans() * iterator.inst_trans()))
        iterator.next()
    return boxes


def mark_rhigh(layout, top, place):
    """Markers of one placed rhigh, drawn in the top cell, since Magic writes part of its
    implant in the parent."""
    um = int(round(1 / layout.dbu))
    area = kdb.Region(place)
    if not (region(layout, top, NSD) & area).is_empty():
        return False
    body = region(layout, top, POLYRES) & area
    if body.is_empty():
        raise MarkerError(f"no resistor body in the rhigh at {place}")
    heads = region(layout, top, POLY).interacting(body) & area
    cover = kdb.Region((body + heads).bbox()).sized(18 * um // 100) & region(layout, top, PSD)
    if cover.is_empty():
        raise MarkerError(f"no pSD over the rhigh at {place}")
    for layer in (EXTBLOCK, NSD):
        top.shapes(layout.layer(*layer)).insert(cover)

    # SalBlock from 0.2 um beyond each head contact to the body
    bottom = body.bbox().bottom
    for contact in (region(layout, top, CONT) & area).inside(heads).each():
        box = contact.bbox()
        if box.top + 20 * um // 100 >= bottom:
            continue
        top.shapes(layout.layer(*SALBLOCK)).insert(
            kdb.Box(box.center().x - 45 * um // 100, box.top + 20 * um // 100,
                    box.center().x + 45 * um // 100, bottom))
    return True


def mark(path):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MarkerError(f"cannot read {path}: {error}") from error
    marked = []
    for cell in layout.each_cell():
        if cell.name.startswith("rppd_") and mark_rppd(layout, cell):
            marked.append(cell.name)
    for top in layout.top_cells():
        for place in rhigh_boxes(layout, top):
            if mark_rhigh(layout, top, place):
                marked.append(f"rhigh in {top.name}")
    layout.write(path)
    return marked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    for path in args.gds:
        try:
            marked = mark(path)
        except MarkerError as error:
            print(f"gds_markers: {error}", file=sys.stderr)
            return 1
        print(f"{path}: {len(marked)} resistor cells marked")
    return 0


if __name__ == "__main__":
    sys.exit(main())
