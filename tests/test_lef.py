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


def landings(pins, obs, pin, rules):
    """Points of a pin where a router can put a via: on a Metal2 shape of the pin (Via2 up to Metal3,
    which the cells leave free), or on a Metal1 shape where a Via1 with its pads keeps the Metal1 and
    Metal2 spacing to every other shape of those layers."""
    import klayout.db as db

    def region(boxes):
        return db.Region([db.Box(*(round(v * 1000) for v in box)) for box in boxes])

    half = round((rules["V1.a"] / 2 + rules["V1.c1"]) * 1000)
    own1 = region(pins[pin].get("Metal1", []))
    own2 = region(pins[pin].get("Metal2", []))
    others = {layer: region(obs.get(layer, []) + [b for name, shapes in pins.items() if name != pin
                                                  for b in shapes.get(layer, [])])
              for layer in ("Metal1", "Metal2")}
    clear1 = own1 - others["Metal1"].sized(round(rules["M1.b"] * 1000) + half)
    clear2 = clear1 - others["Metal2"].sized(round(rules["Mn.b"] * 1000) + half)
    wide2 = own2.sized(-round(rules["V1.a"] / 2 * 1000))
    return clear2 + wide2


@pytest.mark.parametrize("pin", ["S", "S_N", "CLK"])
def test_mux_pins_have_a_landing(rules, pin):
    """The pins that pin access could not reach in the first block probe (DRT-0073)."""
    pins, obs = lef.parse(open("lef/kd_dyn_mux2_1.lef").read())
    assert not landings(pins, obs, pin, rules).is_empty(), f"{pin} of kd_dyn_mux2_1 has no via landing"


def test_strap_under_obstruction_has_no_landing(rules):
    """A bar under a Metal2 obstruction, as S was before its strap joined the pin, has none."""
    pins = {"S": {"Metal1": [(2.8, 0.78, 2.96, 2.34)]}}
    obs = {"Metal2": [(0.38, 0.705, 5.17, 0.905), (2.78, 1.515, 2.98, 6.045)]}
    assert landings(pins, obs, "S", rules).is_empty()
    pins["S"]["Metal2"] = obs.pop("Metal2")[1:]
    assert not landings(pins, obs, "S", rules).is_empty()


def test_signal_pin_takes_its_strap(tmp_path, rules):
    """A Metal1 pin joined through Via1 to a Metal2 strap and a second Metal1 piece: all three are
    the pin, and none is an obstruction."""
    cell = gdstk.Cell("probe")
    def add(key, box):
        layer = rules.layer(key)
        cell.add(gdstk.rectangle(*box, layer=layer[0], datatype=layer[1]))
    add("prBoundary", ((0, 0), (0.96, 7.56)))
    add("Metal1", ((0.2, 1.0), (0.45, 1.5)))
    add("Metal1", ((0.2, 5.0), (0.45, 5.5)))
    add("Metal2", ((0.2, 1.0), (0.45, 5.5)))
    add("Via1", ((0.23, 1.15), (0.42, 1.34)))
    add("Via1", ((0.23, 5.15), (0.42, 5.34)))
    add("Metal1", ((0.6, 3.0), (0.76, 4.0)))
    text = rules.layer("Metal1_text")
    cell.add(gdstk.Label("A", (0.3, 1.2), layer=text[0], texttype=text[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(tmp_path / "probe.gds")
    pins, obs = lef.parse(lef.library(tmp_path / "probe.gds", "probe", rules, {"A": "INPUT"}))
    assert sorted(pins["A"]["Metal1"]) == [(0.2, 1.0, 0.45, 1.5), (0.2, 5.0, 0.45, 5.5)]
    assert pins["A"]["Metal2"] == [(0.2, 1.0, 0.45, 5.5)]
    assert obs == {"Metal1": [(0.6, 3.0, 0.76, 4.0)]}


def test_parse_fails_on_garbled_rect():
    with pytest.raises(ValueError, match="RECT outside"):
        lef.parse("MACRO x\n  RECT 0 0 1 1 ;\nEND x\n")
    with pytest.raises(ValueError, match="no PIN"):
        lef.parse("MACRO x\nEND x\n")
