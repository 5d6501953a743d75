# Template numbers and pin tracks of the built cells

import math

import klayout.db as db
import pytest

from keldyn import rules as rule_table
from keldyn import template
from keldyn.build import write_gds
from keldyn.cells import CELLS

GRID = 1e-6


def crossings(box):
    """Metal2 by Metal1 track crossings inside a pin box (x0, y0, x1, y1) in um."""
    x0, y0, x1, y1 = box
    columns = math.floor(x1 / template.TRACK_X + GRID) - math.ceil(x0 / template.TRACK_X - GRID) + 1
    rows = math.floor(y1 / template.TRACK_Y + GRID) - math.ceil(y0 / template.TRACK_Y - GRID) + 1
    return max(columns, 0) * max(rows, 0)


def pin_boxes(gds, name, rules):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    boxes = {}
    pins = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("Metal1_pin"))))
    for shape in cell.shapes(layout.layer(*rules.layer("Metal1_text"))).each(db.Shapes.STexts):
        point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
        for polygon in pins.interacting(db.Region(point)).each():
            box = polygon.bbox().to_dtype(layout.dbu)
            boxes.setdefault(shape.text.string, []).append((box.left, box.bottom, box.right, box.top))
    return layout, cell, boxes


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    rules = rule_table.load()
    folder = tmp_path_factory.mktemp("gds")
    return rules, {name: write_gds(rules, name, folder) for name in CELLS}


def test_crossings_limits():
    # One track crossing short of two, exactly two, and a box between tracks
    assert crossings((0.40, 0.80, 0.56, 1.20)) == 1
    assert crossings((0.40, 0.80, 0.56, 1.26)) == 2
    assert crossings((0.50, 0.80, 0.90, 1.30)) == 0
    assert crossings((0.40, 0.80, 0.96, 1.26)) == 4


def test_pin_lookup_finds_nothing_without_labels(built, tmp_path):
    rules, gds = built
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert pin_boxes(path, "empty", rules)[2] == {}


def test_outline_rails_and_wells(built):
    rules, gds = built
    for name, path in gds.items():
        layout, cell, boxes = pin_boxes(path, name, rules)
        outline = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("prBoundary")))).bbox().to_dtype(layout.dbu)
        print(name, outline)
        assert outline.bottom == 0 and outline.left == 0
        assert outline.height() == pytest.approx(template.HEIGHT)
        assert outline.width() / template.SITE_WIDTH == pytest.approx(round(outline.width() / template.SITE_WIDTH))

        # VSS on both outer rails, VDD in the middle, each 0.44 um across the full width
        rails = {(round(b[1], 3), round(b[3], 3)) for net in ("VDD", "VSS") for b in boxes[net]}
        assert rails == {(-0.22, 0.22), (3.56, 4.0), (7.34, 7.78)}
        assert [b[1] for b in boxes["VDD"]] == [3.56]

        # One NWell band, 0.24 um beyond both sides
        well = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("NWell")))).merged()
        assert well.count() == 1
        box = well.bbox().to_dtype(layout.dbu)
        assert (box.bottom, box.top) == pytest.approx(template.NWELL)
        assert (box.left, box.right) == pytest.approx((-0.24, outline.width() + 0.24))


def test_signal_pins_on_tracks(built):
    rules, gds = built
    for name, path in gds.items():
        layout, cell, boxes = pin_boxes(path, name, rules)
        for pin in ("A", "A_N", "CLK", "Q", "Q_N"):
            found = max(crossings(box) for box in boxes[pin])
            print(name, pin, boxes[pin], found)
            assert found >= 2
