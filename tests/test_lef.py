# LEF abstracts from small layouts

import gdstk
import pytest

from keldyn import lef
from keldyn import rules as rule_table
from keldyn.build import write_gds


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


def layout(tmp_path, rules, labels):
    """A 0.96 um by 7.56 um cell with an L-shaped Metal1 piece and the given labels."""
    cell = gdstk.Cell("probe")
    metal1, text = rules.layer("Metal1"), rules.layer("Metal1_text")
    boundary = rules.layer("prBoundary")
    cell.add(gdstk.rectangle((0, 0), (0.96, 7.56), layer=boundary[0], datatype=boundary[1]))
    cell.add(gdstk.rectangle((0.2, 1.0), (0.36, 2.0), layer=metal1[0], datatype=metal1[1]))
    cell.add(gdstk.rectangle((0.2, 2.0), (0.8, 2.16), layer=metal1[0], datatype=metal1[1]))
    cell.add(gdstk.rectangle((0.6, 5.0), (0.76, 6.0), layer=metal1[0], datatype=metal1[1]))
    for name, x, y in labels:
        cell.add(gdstk.Label(name, (x, y), layer=text[0], texttype=text[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / "probe.gds"
    library.write_gds(path)
    return path


def test_pin_and_obstruction(tmp_path, rules):
    gds = layout(tmp_path, rules, [("A", 0.28, 1.5)])
    text = lef.library(gds, "probe", rules, {"A": "INPUT"})
    print(text)
    pin = text.split("PIN A")[1].split("END A")[0]
    obstruction = text.split("OBS")[1]

    # The L shape is the pin, as two rectangles; the other piece is an obstruction
    assert "RECT 0.2 1 0.36 2 ;" in pin and "RECT 0.2 2 0.8 2.16 ;" in pin
    assert "RECT 0.6 5 0.76 6 ;" in obstruction and "0.2 1" not in obstruction
    assert "SIZE 0.96 BY 7.56 ;" in text


def test_label_off_metal_fails(tmp_path, rules):
    gds = layout(tmp_path, rules, [("A", 0.5, 0.5)])
    with pytest.raises(ValueError, match="not on Metal1"):
        lef.library(gds, "probe", rules, {"A": "INPUT"})


def test_missing_label_fails(tmp_path, rules):
    gds = layout(tmp_path, rules, [("A", 0.28, 1.5)])
    with pytest.raises(ValueError, match="no label"):
        lef.library(gds, "probe", rules, {"A": "INPUT", "B": "INPUT"})


def test_missing_cell_fails(tmp_path, rules):
    gds = layout(tmp_path, rules, [("A", 0.28, 1.5)])
    with pytest.raises(ValueError, match="has no cell"):
        lef.library(gds, "other", rules, {"A": "INPUT"})


def test_library_cells_build(tmp_path, rules):
    for name in ("kd_dyn_inv_1", "kd_dyn_buf_1"):
        gds = write_gds(rules, name, tmp_path)
        text = lef.library(gds, name, rules, {"A": "INPUT", "Q": "OUTPUT", "VSS": "INOUT"})
        assert text.startswith(lef.GENERATED)
        assert "SITE kd_dh ;" in text
