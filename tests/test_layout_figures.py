import os
import sys

import klayout.db as kdb
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import layout_figures as figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STRIP_RECORDS = os.path.join(CASES, "layout_strip.tsv")


def draw(path, skip=()):
    """The cell of layout_strip.tsv: a Metal2 strip, a 2 x 2 Via1 array and two p+ stripes."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip_cell")

    def paint(name, x0, y0, x1, y1):
        if name in skip:
            return
        layer = layout.layer(*figures.GDS[name])
        cell.shapes(layer).insert(kdb.DBox(x0, y0, x1, y1))

    # 10 um by 1 um of Metal2 into four 0.19 um vias
    paint("metal2", 0, 0, 11.2, 1.2)
    paint("metal1", 10, 0, 11.2, 1.2)
    for x in (10.3, 10.7):
        for y in (0.3, 0.7):
            paint("via1", x, y, x + 0.19, y + 0.19)

    # kit-shaped stripe, taps 0.99 um from both long edges
    paint("nwell", -1, 2, 46, 16)
    paint("activ", 0, 5, 27.78, 6.26)
    paint("psd", 0, 5, 27.78, 6.26)
    paint("activ", 0, 3, 27.78, 4.01)
    paint("activ", 0, 7.25, 27.78, 8.25)

    # twice as wide, taps 0.99 um from both 10 um edges
    paint("activ", 40, 5, 42.52, 15)
    paint("psd", 40, 5, 42.52, 15)
    paint("activ", 38.52, 5, 39.01, 15)
    paint("activ", 43.51, 5, 44.5, 15)
    layout.write(str(path))
    return path


def run(gds_dir, records=STRIP_RECORDS):
    def shapes_of(cell):
        return figures.CellShapes(os.path.join(gds_dir, f"{cell}.gds"), cell)

    resistances, areas, _ = figures.figures(figures.read_records(records), shapes_of,
                                            segments=("pad_up",), junctions=("up",))
    return resistances, areas


def test_strip_and_vias(tmp_path):
    draw(tmp_path / "strip_cell.gds")
    resistances, _ = run(tmp_path)
    # 0.088 ohm/sq x 10 squares, then 9 ohm / 4 vias
    assert resistances["pad_up"] == pytest.approx(0.88 + 2.25, rel=1e-3)


def test_equivalent_area(tmp_path):
    draw(tmp_path / "strip_cell.gds")
    _, areas = run(tmp_path)
    equivalent, drawn = areas["up"]
    # kit stripe counts its area; the 2.52 um stripe only 0.63 um a facing 10 um edge
    assert drawn == pytest.approx(1.26 * 27.78 + 2.52 * 10, rel=1e-6)
    assert equivalent == pytest.approx(1.26 * 27.78 + 2 * 0.63 * 10, rel=1e-6)


def test_narrow_stripe_counts_its_area():
    stripe = figures.Record("c", "junction", "up", "p", (0, 0, 0.34, 10), "-", 1)
    taps = [figures.Record("c", "tap", "-", "n", (-1.49, 0, -0.99, 10), "-", 2),
            figures.Record("c", "tap", "-", "n", (1.33, 0, 1.83, 10), "-", 3)]
    assert figures.equivalent_area(stripe, taps) == pytest.approx(3.4)


def test_far_tap_gives_nothing():
    stripe = figures.Record("c", "junction", "up", "p", (0, 0, 1.26, 10), "-", 1)
    near = figures.Record("c", "tap", "-", "n", (-1.49, 0, -0.99, 10), "-", 2)
    far = figures.Record("c", "tap", "-", "n", (2.76, 0, 3.26, 10), "-", 3)
    assert figures.equivalent_area(stripe, [far]) == 0
    assert figures.equivalent_area(stripe, [near, far]) == pytest.approx(6.3)
    assert figures.equivalent_area(stripe, [far, near]) == pytest.approx(6.3)


def test_stacked_strips_in_parallel():
    bottom = figures.Record("c", "strip", "rail_vdd", "metal6", (0, 0, 80, 10), "x", 1)
    top = figures.Record("c", "strip", "rail_vdd", "metal7", (0, 0, 80, 10), "x", 2)
    beside = figures.Record("c", "strip", "rail_vdd", "metal7", (80, 0, 160, 10), "x", 3)
    both = 1 / (1 / (0.018 * 8) + 1 / (0.011 * 8))
    assert figures.segment_resistance([bottom, top], {}) == pytest.approx(both)
    assert figures.segment_resistance([top, beside, bottom], {}) == pytest.approx(both + 0.088)


def test_missing_via_array_fails(tmp_path):
    draw(tmp_path / "strip_cell.gds", skip=("via1",))
    with pytest.raises(figures.LayoutError, match="no via1"):
        run(tmp_path)


def test_missing_metal_fails(tmp_path):
    draw(tmp_path / "strip_cell.gds", skip=("metal2",))
    with pytest.raises(figures.LayoutError, match="does not cover"):
        run(tmp_path)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(figures.LayoutError, match="missing layout"):
        run(tmp_path)


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "strip_cell.gds").write_bytes(b"not a stream file")
    with pytest.raises(figures.LayoutError, match="cannot read"):
        run(tmp_path)


def test_garbled_records_fail(tmp_path):
    records = tmp_path / "records.tsv"
    records.write_text("strip_cell\tstrip\tpad_up\tmetal2\t0\t0\tten\t1\tx\n")
    with pytest.raises(figures.LayoutError, match="bad coordinate"):
        figures.read_records(str(records))
    records.write_text("strip_cell\tstrip\tpad_up\tmetal2\t0\t0\t10\n")
    with pytest.raises(figures.LayoutError, match="9 fields"):
        figures.read_records(str(records))


def test_missing_segment_fails(tmp_path):
    draw(tmp_path / "strip_cell.gds")

    def shapes_of(cell):
        return figures.CellShapes(os.path.join(tmp_path, f"{cell}.gds"), cell)

    with pytest.raises(figures.LayoutError, match="segment clamp_vss"):
        figures.figures(figures.read_records(STRIP_RECORDS), shapes_of,
                        segments=("pad_up", "clamp_vss"), junctions=("up",))


def test_stripe_in_wrong_well_fails(tmp_path):
    records = tmp_path / "records.tsv"
    records.write_text("strip_cell\tjunction\tdown\tn\t0\t5\t27.78\t6.26\t-\n")
    draw(tmp_path / "strip_cell.gds")

    def shapes_of(cell):
        return figures.CellShapes(os.path.join(tmp_path, f"{cell}.gds"), cell)

    with pytest.raises(figures.LayoutError, match="implant or well"):
        figures.figures(figures.read_records(str(records)), shapes_of, segments=(), junctions=("down",))


def test_side_by_side_fingers_in_parallel():
    fingers = [figures.Record("c", "strip", "clamp_vdd", "metal4", (x, 0, x + 2, 40), "y", 1)
               for x in (0, 6, 12, 18)]
    single = 0.088 * 40 / 2
    assert figures.segment_resistance(fingers, {}) == pytest.approx(single / 4)
    longer = figures.Record("c", "strip", "clamp_vdd", "metal4", (30, 0, 32, 60), "y", 2)
    assert figures.segment_resistance(fingers + [longer], {}) == pytest.approx(single / 4 + 0.088 * 30)


def test_strip_fed_along_its_length_counts_a_third():
    end_fed = figures.Record("c", "strip", "pad_up", "metal1", (0, 0, 1, 30), "y", 1)
    along = figures.Record("c", "strip", "pad_up", "metal1", (0, 0, 1, 30), "yd", 2)
    assert figures.strip_ohm(end_fed) == pytest.approx(0.110 * 30)
    assert figures.strip_ohm(along) == pytest.approx(0.110 * 10)
    across = figures.Record("c", "strip", "pad_up", "metal1", (0, 0, 30, 1), "xd", 3)
    assert figures.strip_ohm(across) == pytest.approx(0.110 * 10)
