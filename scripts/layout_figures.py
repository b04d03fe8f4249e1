"""Discharge-path resistances and forward-model areas of the drawn pad cell.

Reads the records that the layout scripts leave in build/layout/records_*.tsv, checks
each one against the GDS of the cell it was drawn in, and writes the figures as
.param lines of a netlist that pad_core includes.
"""

import argparse
import os
import sys
from collections import defaultdict

import klayout.db as kdb

# kit's typical parasitics (libs.tech/parasitics/itf)
SHEET_OHM = {
    "metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088,
    "metal5": 0.088, "metal6": 0.018, "metal7": 0.011,
}
CUT_OHM = {
    "cont": 17.0, "via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0,
    "via5": 2.2, "via6": 1.1,
}

# GDS layers of the kit
GDS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "via5": (125, 0), "metal6": (126, 0), "via6": (133, 0),
    "metal7": (134, 0),
}

# the kit's ESD cell: a 1.26 um stripe whose long edges face a tap ring 0.99 um away
TAP_DISTANCE_UM = 0.99
EDGE_CREDIT_UM = 0.63
TOLERANCE_UM = 0.005

SEGMENTS = ("pad_up", "up_rail", "pad_down", "down_rail",
            "clamp_vdd", "clamp_vss", "rail_vdd", "rail_vss")
JUNCTIONS = ("up", "down", "secondary_up", "secondary_down",
             "sense_up", "sense_down", "force_up", "force_down")

# current along x or y, in at one end (x, y) or in evenly along the strip (xd, yd)
DIRECTIONS = ("x", "y", "xd", "yd")

KINDS = {
    "strip": tuple(SHEET_OHM),
    "vias": tuple(CUT_OHM),
    "junction": ("p", "n"),
    "tap": ("p", "n"),
}


class LayoutError(Exception):
    pass


class Record:
    def __init__(self, cell, kind, name, what, box, direction, line):
        self.cell = cell
        self.kind = kind
        self.name = name
        self.what = what
        self.box = box
        self.direction = direction
        self.line = line

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]

    @property
    def area(self):
        return self.width * self.height


def read_records(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    records = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if len(fields) != 9:
            raise LayoutError(f"{path}:{number}: expected 9 fields, got {len(fields)}")
        cell, kind, name, what = fields[:4]
        if kind not in KINDS:
            raise LayoutError(f"{path}:{number}: unknown kind {kind!r}")
        if what not in KINDS[kind]:
            raise LayoutError(f"{path}:{number}: {kind} cannot be {what!r}")
        try:
            box = tuple(float(value) for value in fields[4:8])
        except ValueError as error:
            raise LayoutError(f"{path}:{number}: bad coordinate: {error}") from error
        if box[2] <= box[0] or box[3] <= box[1]:
            raise LayoutError(f"{path}:{number}: empty box {box}")
        direction = fields[8]
        if kind == "strip" and direction not in DIRECTIONS:
            raise LayoutError(f"{path}:{number}: a strip needs direction x, y, xd or yd")
        records.append(Record(cell, kind, name, what, box, direction, number))
    if not records:
        raise LayoutError(f"{path}: no records")
    return records


class CellShapes:
    """Merged regions of one drawn cell, flattened, in database units."""

    def __init__(self, gds_path, cell_name):
        if not os.path.isfile(gds_path):
            raise LayoutError(f"missing layout {gds_path}")
        layout = kdb.Layout()
        try:
            layout.read(gds_path)
        except RuntimeError as error:
            raise LayoutError(f"cannot read {gds_path}: {error}") from error
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{gds_path} has no cell {cell_name}")
        self.layout = layout
        self.dbu = layout.dbu
        self.regions = {}
        self.cuts = {}
        for key, (layer, datatype) in GDS.items():
            index = layout.find_layer(layer, datatype)
            if index is None:
                region = kdb.Region()
            else:
                region = kdb.Region(cell.begin_shapes_rec(index))
            if key in CUT_OHM:
                self.cuts[key] = region.dup()
            self.regions[key] = region.merged()

    def box(self, box):
        return kdb.Region(kdb.DBox(*box).to_itype(self.dbu))

    def covers(self, layer, box):
        return (self.box(box) - self.regions[layer]).is_empty()

    def touches(self, layer, box):
        return not (self.box(box) & self.regions[layer]).is_empty()

    def count_cuts(self, layer, box):
        area = kdb.DBox(*box).to_itype(self.dbu)
        return sum(1 for polygon in self.cuts[layer].each() if area.contains(polygon.bbox().center()))


def check_record(record, shapes):
    where = f"records line {record.line} ({record.cell} {record.kind} {record.name})"
    if record.kind == "strip":
        if not shapes.covers(record.what, record.box):
            raise LayoutError(f"{where}: {record.what} does not cover {record.box}")
    elif record.kind in ("junction", "tap"):
        if not shapes.covers("activ", record.box):
            raise LayoutError(f"{where}: no diffusion over {record.box}")
        if record.kind == "junction" and shapes.touches("gatpoly", record.box):
            raise LayoutError(f"{where}: the stripe box takes in gate poly")
        # p+ junction and n tap in the well, n+ junction and p tap in the substrate
        needs_well = (record.kind == "junction") == (record.what == "p")
        well_fits = (shapes.covers("nwell", record.box) if needs_well
                     else not shapes.touches("nwell", record.box))
        implant_fits = (shapes.covers("psd", record.box) if record.what == "p"
                        else not shapes.touches("psd", record.box))
        if not (well_fits and implant_fits):
            raise LayoutError(f"{where}: implant or well does not fit a {record.what} {record.kind}")


def strip_ohm(record):
    """A strip fed evenly along its length and drained at one end dissipates as a third of it."""
    length, width = ((record.width, record.height) if record.direction.startswith("x")
                     else (record.height, record.width))
    share = 1.0 / 3.0 if record.direction.endswith("d") else 1.0
    return SHEET_OHM[record.what] * share * length / width


def overlap(a, b):
    return (min(a[2], b[2]) > max(a[0], b[0])) and (min(a[3], b[3]) > max(a[1], b[1]))


def strip_groups(strips):
    """Strips side by side over the same span, or stacked over one another, conduct in parallel."""
    def span(strip):
        axis = 0 if strip.direction.startswith("x") else 1
        return (strip.what, strip.direction, round(strip.box[axis], 3), round(strip.box[axis + 2], 3))

    groups = []
    for strip in strips:
        joined = [group for group in groups
                  if any(span(strip) == span(other) or overlap(strip.box, other.box) for other in group)]
        merged = [strip]
        for group in joined:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    return groups


def segment_resistance(strips, cut_counts):
    """Groups of parallel strips and the via levels add in series."""
    total = 0.0
    for group in strip_groups(strips):
        total += 1.0 / sum(1.0 / strip_ohm(strip) for strip in group)
    for layer, count in cut_counts.items():
        total += CUT_OHM[layer] / count
    return total


def edge_credit(stripe, taps):
    """Tap-facing length of a stripe's four edges, each tap at most TAP_DISTANCE_UM away."""
    x0, y0, x1, y1 = stripe.box
    credit = 0.0
    limit = TAP_DISTANCE_UM + TOLERANCE_UM
    # (edge span low, high, along x?) and the test of a tap's distance on that side
    edges = (
        (x0, x1, True, lambda tap: y0 - tap.box[3]),   # south
        (x0, x1, True, lambda tap: tap.box[1] - y1),   # north
        (y0, y1, False, lambda tap: x0 - tap.box[2]),  # west
        (y0, y1, False, lambda tap: tap.box[0] - x1),  # east
    )
    for low, high, along_x, distance in edges:
        spans = []
        for tap in taps:
            gap = distance(tap)
            if not 0 < gap <= limit:
                continue
            tap_low, tap_high = (tap.box[0], tap.box[2]) if along_x else (tap.box[1], tap.box[3])
            start, end = max(low, tap_low), min(high, tap_high)
            if end > start:
                spans.append((start, end))
        covered = 0.0
        reach = low
        for start, end in sorted(spans):
            start = max(start, reach)
            if end > start:
                covered += end - start
                reach = end
        credit += covered
    return credit


def equivalent_area(stripe, taps):
    return min(stripe.area, EDGE_CREDIT_UM * edge_credit(stripe, taps))


def figures(records, shapes_of, segments=SEGMENTS, junctions=JUNCTIONS):
    """Resistance of each path segment in ohm, junction areas in um2, and cuts counted."""
    strips = defaultdict(list)
    cuts = defaultdict(lambda: defaultdict(int))
    stripes = defaultdict(list)
    taps = defaultdict(list)
    for record in records:
        shapes = shapes_of(record.cell)
        check_record(record, shapes)
        if record.kind == "strip":
            strips[record.name].append(record)
        elif record.kind == "vias":
            count = shapes.count_cuts(record.what, record.box)
            if count == 0:
                raise LayoutError(f"records line {record.line}: no {record.what} in {record.box}")
            cuts[record.name][record.what] += count
        elif record.kind == "junction":
            stripes[record.name].append(record)
        else:
            taps[record.cell].append(record)

    resistances = {}
    for segment in segments:
        if segment not in strips and segment not in cuts:
            raise LayoutError(f"no drawn record of segment {segment}")
        resistances[segment] = segment_resistance(strips[segment], cuts[segment])

    areas = {}
    for junction in junctions:
        if junction not in stripes:
            raise LayoutError(f"no drawn stripe of junction {junction}")
        drawn = equivalent = 0.0
        for stripe in stripes[junction]:
            facing = [tap for tap in taps[stripe.cell] if tap.what != stripe.what]
            drawn += stripe.area
            equivalent += equivalent_area(stripe, facing)
        areas[junction] = (equivalent, drawn)
    counts = {segment: dict(cuts.get(segment, {})) for segment in segments}
    return resistances, areas, counts


def netlist(resistances, areas, source):
    lines = [f"* Generated by scripts/layout_figures.py from {source}; rebuilt by make layout, never edited",
             "* discharge path metal and vias, ohm, kit's typical parasitics"]
    for segment, ohm in resistances.items():
        lines.append(f".param r_{segment}={ohm:.6g}")
    lines.append("* forward-model areas, um2: kit-equivalent and drawn")
    for junction, (equivalent, drawn) in areas.items():
        lines.append(f".param area_{junction}_fwd={equivalent:.6g} area_{junction}_drawn={drawn:.6g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--records", nargs="+",
                        default=["build/layout/records_leaves.tsv", "build/layout/records_assembly.tsv"])
    parser.add_argument("--gds-dir", default="build/layout")
    parser.add_argument("--out", default="build/layout/pad_core_drawn.spice")
    args = parser.parse_args(argv)

    cache = {}

    def shapes_of(cell):
        if cell not in cache:
            cache[cell] = CellShapes(os.path.join(args.gds_dir, f"{cell}.gds"), cell)
        return cache[cell]

    try:
        records = [record for path in args.records for record in read_records(path)]
        resistances, areas, counts = figures(records, shapes_of)
    except LayoutError as error:
        print(f"layout_figures: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write(netlist(resistances, areas, " and ".join(args.records)))
    for segment, ohm in resistances.items():
        cuts = ", ".join(f"{count} {layer}" for layer, count in counts[segment].items())
        print(f"{segment:12s} {ohm * 1000:8.2f} mohm  ({cuts})")
    for junction, (equivalent, drawn) in areas.items():
        print(f"{junction:15s} {equivalent:8.1f} um2 equivalent, {drawn:8.1f} um2 drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
