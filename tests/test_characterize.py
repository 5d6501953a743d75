# Characteriser: its parts against worked values, and its Liberty against simulations written apart from it

import csv
import re
import tomllib
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from keldyn.characterize import arcs, constraints, corners, liberty, maxcap, measure, spice
from keldyn.characterize.__main__ import main as characterize
from keldyn.characterize.__main__ import swing
from keldyn.characterize.cells import CELLS, N_DROP, P_HIGH, P_LOW, Cell

import spicecases

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterize"
CORNERS = {corner.name: corner for corner in corners.load(ROOT / "signoff" / "keldyn.limits.toml")}
TYPICAL = CORNERS["typ_1p20V_25C"]
SLOW = CORNERS["slow_1p08V_125C"]
P_LIBRARY = ROOT / "lib" / "keldyn_p_typ_1p20V_25C.lib"


def run_case(folder, name, corner, temp, params, cell=("kd_dyn_inv_1",)):
    """Run a case deck at a corner with its .param line replaced, and return its figures."""
    spice.prepare(folder)
    for netlist in cell:
        shutil.copy(spicecases.extracted(netlist), folder)
    text = (CASES / name).read_text()
    text = text.replace("mos_tt", f"mos_{corner.process}")
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    text = re.sub(r"^(\.param vdd=)\S+", rf"\g<1>{corner.vdd}", text, flags=re.M)
    for name_, value in params.items():
        text, count = re.subn(rf"(\.param [^\n]*\b{name_}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, name_
    printed = spice.run(text, folder)
    values = {key: float(value) for key, value in re.findall(r"^(\w+)\s+=\s+(\S+)", printed, re.M)}
    print(name, corner.name, temp, params, values)
    return values


def table_entry(path, pin, kind, index_1, index_2, timing_type=None, cell_name="kd_dyn_inv_1", related=None):
    """One value of a table of a cell in a committed Liberty, read with plain patterns."""
    text = Path(path).read_text()
    cell = text[text.index(f"cell ({cell_name})"):]
    cell = cell[:cell.index("\n  cell (") if "\n  cell (" in cell else len(cell)]
    pin_text = cell[cell.index(f"pin ({pin})"):]
    pin_text = pin_text[:pin_text.index("\n    }\n") + 1]
    if timing_type:
        pin_text = pin_text[pin_text.index(f"timing_type : {timing_type};"):]
    if related:
        pin_text = pin_text[pin_text.index(f'related_pin : "{related}";'):]
    table = pin_text[pin_text.index(f"{kind} ("):]
    table = table[:table.index("}")]
    indices = [[float(word) for word in found.split(",")] for found in re.findall(r'index_\d \("([^"]+)"\)', table)]
    rows = [[float(word) for word in found.split(",")] for found in re.findall(r'"([^"]+)"', table)[2:]]
    return rows[index_1][index_2], indices[0][index_1], indices[1][index_2]


# Measurements

def test_crossing_interpolates_and_fails_without_one():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    wave = numpy.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossing(time, wave, 0.5, +1) == pytest.approx(0.5)
    assert measure.crossing(time, wave, 0.5, -1) == pytest.approx(1.5)
    assert measure.crossing(time, wave, 0.5, +1, after=1.0) == pytest.approx(2.5)
    assert measure.crossing(time, wave, 0.5, +1, after=1.0, before=2.51) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, wave, 1.5, +1)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, wave, 0.5, +1, after=1.0, before=2.49)


def test_integral_by_hand_and_outside_the_run():
    time = numpy.array([0.0, 1.0, 2.0])
    current = numpy.array([0.0, 2.0, 2.0])
    assert measure.integral(time, current, 0.0, 2.0) == pytest.approx(3.0)
    assert measure.integral(time, current, 0.5, 1.5) == pytest.approx(1.75)
    with pytest.raises(measure.MeasureError):
        measure.integral(time, current, 0.0, 2.5)


def test_missing_and_garbled_output_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "absent.txt", ["a"])
    (tmp_path / "short.txt").write_text("0 1\n" * 20)
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "short.txt", ["a", "b"])
    (tmp_path / "garbled.txt").write_text("0 1 2\n0 x 2\n" * 10)
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "garbled.txt", ["a", "b"])
    with pytest.raises(spice.SpiceError):
        spice.printed("result = 1.2.3\n")


def test_garbled_netlist_fails(tmp_path):
    folder = spice.prepare(tmp_path)
    (folder / "kd_dyn_inv_1.spice").write_text(".subckt kd_dyn_inv_1 A A_N\nX1 A A_N nothing_here\n.ends\n")
    deck = constraints.deck(CELLS["kd_dyn_inv_1"], "A", "setup_rising", TYPICAL, 25, [25e-12], [25e-12])
    with pytest.raises(spice.SpiceError):
        spice.run(deck, folder)


def test_garbled_p_netlist_fails(tmp_path):
    folder = spice.prepare(tmp_path)
    (folder / "kd_dyp_inv_1.spice").write_text(".subckt kd_dyp_inv_1 A A_N CLK\nX1 A CLK nothing_here\n.ends\n")
    cell = CELLS["kd_dyp_inv_1"]
    deck = arcs.p_deck(cell, "Q", {"A": 0}, {"A": 0}, TYPICAL, 25, 25e-12, [1e-15], (2e-15, 1e-3))
    with pytest.raises(spice.SpiceError):
        spice.run(deck, folder)
    deck = arcs.driver_deck(cell, "Q", {"A": 0}, {"A": 0}, TYPICAL, 25, [25e-12], 1e-15)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, folder)
    deck = arcs.clock_deck(cell, "Q", {"A": 0}, {"A": 0}, TYPICAL, 25, 25e-12, [1e-15])
    with pytest.raises(spice.SpiceError):
        spice.run(deck, folder)


def test_driver_loads_are_read_and_checked():
    cell = CELLS["kd_dyp_inv_1"]
    ramps = [25e-12, 75e-12]
    targets = [ramp * arcs.N.span for ramp in ramps]
    inside = 1 + 2 * arcs.SLEW_TOLERANCE - 1e-4
    good = f"driver 0 = 1e-15 0.001 {targets[0]} 0\ndriver 1 = 5e-15 2e4 {targets[1] * inside} 0\n"
    assert arcs.driver_loads(good, cell, "Q", {"A": 0}, TYPICAL, ramps) == {25e-12: (1e-15, 1e-3),
                                                                          75e-12: (5e-15, 2e4)}

    # The lightest load stands where even it falls too slowly
    slow = f"driver 0 = 1e-17 0.001 {targets[0] * 1.4} 1\ndriver 1 = 5e-15 0.001 {targets[1]} 0\n"
    assert arcs.driver_loads(slow, cell, "Q", {"A": 0}, TYPICAL, ramps)[25e-12] == (1e-17, 1e-3)

    # Just past the slew tolerance on either side, a missing edge and a garbled line
    past = 2 * arcs.SLEW_TOLERANCE + 1e-4
    for printed in (f"driver 0 = 1e-15 0.001 {targets[0] * (1 + past)} 0\ndriver 1 = 5e-15 0.001 {targets[1]} 0\n",
                    f"driver 0 = 1e-15 0.001 {targets[0] * (1 - past)} 0\ndriver 1 = 5e-15 0.001 {targets[1]} 0\n",
                    f"driver 0 = 1e-15 0.001 {targets[0]} 0\n",
                    f"driver 0 = 1e-15 0.001 {targets[0]} 0\ndriver 1 = 5e-15x 0.001 {targets[1]} 0\n"):
        with pytest.raises(spice.SpiceError):
            arcs.driver_loads(printed, cell, "Q", {"A": 0}, TYPICAL, ramps)


def test_missing_and_garbled_p_output_fail(tmp_path):
    printed = "driver = 1e-15\nwire = 0.001\n"
    with pytest.raises(spice.SpiceError):
        arcs.p_evaluate(tmp_path, "Q", TYPICAL, 25e-12, [1e-15], printed)
    (tmp_path / "load0.txt").write_text("0 1 2 3 4 5\n0 1 2 x 4 5\n" * 10)
    with pytest.raises(spice.SpiceError):
        arcs.p_evaluate(tmp_path, "Q", TYPICAL, 25e-12, [1e-15], printed)

    # A data run, then a clock run, that stops short of its end
    p_wave(tmp_path, {"data": 30e-12, "fall_1": 40e-12, "rise_2": 55e-12, "fall_2": 40e-12})
    for name in ("load0.txt", "clock0.txt"):
        whole = (tmp_path / name).read_text()
        (tmp_path / name).write_text("".join(f"{step * 1e-11:g} 0 1 0 0 0\n" for step in range(20)))
        with pytest.raises(measure.MeasureError):
            arcs.p_evaluate(tmp_path, "Q", TYPICAL, 25e-12, [1e-15], printed)
        (tmp_path / name).write_text(whole)
    (tmp_path / "clock0.txt").unlink()
    with pytest.raises(spice.SpiceError):
        arcs.p_evaluate(tmp_path, "Q", TYPICAL, 25e-12, [1e-15], printed)


def test_missing_netlist_stops_the_command(tmp_path):
    with pytest.raises(SystemExit) as stop:
        characterize(["kd_dyn_inv_1", "--netlists", str(tmp_path)])
    assert stop.value.code != 0


# Verdicts, evaluated by ngspice just inside and just past each limit

def ngspice_verdict(tmp_path, expression, values):
    lines = ["* verdict", "r1 1 0 1", ".control"] + [f"let {name} = {value}" for name, value in values.items()]
    lines += [f"let verdict = {expression}", "echo verdict = $&verdict", "quit", ".endc", ".end", ""]
    return spice.printed(spice.run("\n".join(lines), spice.prepare(tmp_path)))["verdict"]


@pytest.mark.parametrize("held, final, expected", [
    (1.15, 0.40, 1), (1.1499, 0.40, 0), (1.15, 0.4001, 0), (1.20, 0.20, 1)])
def test_data_check_verdict_at_its_limits(tmp_path, held, final, expected):
    assert ngspice_verdict(tmp_path, constraints.verdict(TYPICAL), {"held": held, "final": final}) == expected


@pytest.mark.parametrize("held, final, expected", [
    (0.05, 0.25, 1), (0.0501, 0.25, 0), (0.05, 0.2499, 0), (-0.05, 0.90, 1)])
def test_p_data_check_verdict_at_its_limits(tmp_path, held, final, expected):
    assert ngspice_verdict(tmp_path, constraints.verdict(TYPICAL, "p"), {"held": held, "final": final}) == expected


@pytest.mark.parametrize("q_low, qn_low, expected", [
    (0.30, 0.30, 1), (0.3001, 0.20, 0), (0.20, 0.3001, 0)])
def test_load_verdict_at_the_slow_limit(tmp_path, q_low, qn_low, expected):
    assert ngspice_verdict(tmp_path, maxcap.verdict(SLOW), {"q_low": q_low, "qn_low": qn_low}) == expected


def test_undecided_search_fails(tmp_path, monkeypatch):
    cell = CELLS["kd_dyn_inv_1"]
    grid = ([25e-12], [25e-12])
    good = "point rise 0 0 = 2.5e-11 0\n"
    for printed, words in ((good + "point fall 0 0 = 1e-11 1\n", "pin A_N .* works even at -300 ps"),
                           ("point rise 0 0 = 1e-11 2\npoint fall 0 0 = 1e-11 0\n",
                            "pin A .* no offset up to 500 ps works"),
                           (good + "point fall 0 0 = 1e-11 7\n", "unknown status"),
                           (good + "point fall 0 0 = 1e-11x 0\n", "unreadable"),
                           (good, "pin A_N .* no result"),
                           ("", "no result")):
        monkeypatch.setattr(spice, "run", lambda deck, folder, printed=printed: printed)
        with pytest.raises(spice.SpiceError, match=words):
            constraints.search(tmp_path, cell, "A", "setup_rising", TYPICAL, 25, *grid)
    monkeypatch.setattr(spice, "run", lambda deck, folder: good + "point fall 0 0 = 3.5e-11 0\n")
    tables = constraints.search(tmp_path, cell, "A", "setup_rising", TYPICAL, 25, *grid)
    assert tables == {"rise": {(25e-12, 25e-12): pytest.approx(2.5e-11 + constraints.MARGIN)},
                      "fall": {(25e-12, 25e-12): pytest.approx(3.5e-11 + constraints.MARGIN)}}


def test_search_with_no_working_offset_names_cell_pin_and_corner(tmp_path):
    # Without its evaluate switch (both fingers) the inverter never discharges an output, so no offset can work
    folder = spice.prepare(tmp_path)
    text = spicecases.extracted("kd_dyn_inv_1").read_text()
    switch = [line for line in text.splitlines() if re.match(r"X\S+ (cs CLK tail|tail CLK cs) VSS sg13_lv_nmos", line)]
    assert len(switch) == 2
    for line in switch:
        text = text.replace(line + "\n", "")
    (folder / "kd_dyn_inv_1.spice").write_text(text)
    cell = CELLS["kd_dyn_inv_1"]
    with pytest.raises(spice.SpiceError) as stop:
        constraints.search(folder, cell, "A", "setup_rising", TYPICAL, 25, [25e-12], [25e-12])
    print(stop.value)
    assert "kd_dyn_inv_1 pin A " in str(stop.value) and "typ_1p20V_25C" in str(stop.value)
    assert "no offset up to 500 ps works" in str(stop.value)


def test_grid_predictions_use_only_earlier_points():
    clocks, datas = [1, 2, 4], [1, 2, 3, 5]
    done = set()
    for edge, sibling in (("rise", None), ("fall", "rise")):
        for row, column, terms, width in constraints.grid(clocks, datas, edge, sibling):
            if terms is None:
                assert sibling is None and column == 0 and row != 1
            else:
                assert all(key in done for _, key in terms)
                # The weights of a prediction add up to one, so that a flat table is predicted flat
                assert sum(weight for weight, _ in terms) == pytest.approx(1)
            if sibling is not None:
                assert terms == [(1, (sibling, row, column))]
            done.add((edge, row, column))
    assert len(done) == 2 * len(clocks) * len(datas)


@pytest.mark.parametrize("reference, charge, expected", [
    (0, 0.025, 1), (0, 0.0251, 0), (0, -0.025, 1), (0, -0.0251, 0), (21.40, 21.424, 1), (21.40, 21.3748, 0)])
def test_charge_verdict_at_its_limits(tmp_path, reference, charge, expected):
    values = {"k_reference": reference, "charge": charge}
    assert ngspice_verdict(tmp_path, constraints.charge_verdict(), values) == expected


# Each corner at its own temperature

def write_limits(path, entry):
    lines = ["[[corner]]"] + [f"{key} = {value}" for key, value in entry.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


CORNER = {"name": '"slow_1p08V_m40C"', "process": '"ss"', "vdd": 1.08, "temp": -40,
          "params": "{tclk = 2e-9, nlow = 0.30}"}


def test_corner_entries_are_read_and_checked(tmp_path):
    corner = corners.load(write_limits(tmp_path / "good.toml", CORNER))[0]
    assert (corner.name, corner.process, corner.vdd, corner.temp, corner.tclk, corner.nlow) == \
        ("slow_1p08V_m40C", "ss", 1.08, -40.0, 2e-9, 0.30)
    assert {corner.name for corner in CORNERS.values()} == {
        "typ_1p20V_25C", "slow_1p08V_125C", "slow_1p08V_m40C", "fast_1p32V_m40C"}


@pytest.mark.parametrize("change", [
    {"vdd": None}, {"vdd": '"1.08V"'}, {"temp": '"cold"'}, {"process": '"nokit"'}, {"name": None},
    {"params": "{tclk = 2e-9}"}, {"params": "{nlow = 0.30}"}, {"params": "{tclk = 2e-9, nlow = 1.5}"},
    {"params": None}])
def test_missing_or_garbled_corner_entry_fails(tmp_path, change):
    entry = {key: value for key, value in (CORNER | change).items() if value is not None}
    with pytest.raises(ValueError):
        corners.load(write_limits(tmp_path / "bad.toml", entry))


def test_missing_or_unparsable_limits_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        corners.load(tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        corners.load(tmp_path / "garbled.toml")
    (tmp_path / "empty.toml").write_text("kind = \"cells\"\n")
    with pytest.raises(ValueError):
        corners.load(tmp_path / "empty.toml")


def test_corner_libraries_are_read_and_checked(tmp_path):
    path = write_limits(tmp_path / "good.toml", CORNER | {"lib": '["lib/a.lib", "lib/b.lib"]'})
    assert corners.libraries(path) == {"slow_1p08V_m40C": [Path("lib/a.lib"), Path("lib/b.lib")]}
    for lib in ('[]', '"lib/a.lib"', None):
        entry = {key: value for key, value in (CORNER | {"lib": lib}).items() if value is not None}
        with pytest.raises(ValueError, match="needs a name and its lib files"):
            corners.libraries(write_limits(tmp_path / "bad.toml", entry))
    (tmp_path / "empty.toml").write_text("kind = \"cells\"\n")
    with pytest.raises(ValueError, match="no corners"):
        corners.libraries(tmp_path / "empty.toml")


def test_corner_selection_keeps_the_file_order():
    every = list(CORNERS.values())
    names = [corner.name for corner in every]
    assert [corner.name for corner in corners.select(every, names[::-1][:2])] == names[2:]
    assert corners.select(every, []) == every
    with pytest.raises(ValueError, match="unknown corner nokit"):
        corners.select(every, ["nokit"])


# The worse of several values, in either order

def test_cells_pass_through_one_corner():
    figures = {"cell": {"pins": {"leakage": {"s": 5.0}}, "arcs": {("Q", 0): {0: {1: [{"fall_delay": 2.0}]}}},
                        "constraints": {"A": {"setup_rising": {"rise": {(1, 1): 3.0}}}},
                        "max_capacitance": {"capacitance": 10.0, "extra": 6.0, "level": 0.3}}}
    cell = liberty.combine(figures)["cell"]
    assert cell["pins"]["leakage"]["s"] == 5.0
    assert cell["arcs"][("Q", 0)][1][0]["fall_delay"] == 2.0
    assert cell["constraints"]["A"]["setup_rising"]["rise"][(1, 1)] == 3.0
    assert cell["max_capacitance"]["capacitance"] == 10.0
    with pytest.raises(ValueError):
        liberty.combine({})


def test_slowest_side_state_in_both_orders():
    fast = {1: [{"data_delay": 2.0, "data_slew": 5.0, "high": 0.6}]}
    slow = {1: [{"data_delay": 3.0, "data_slew": 4.0, "high": 0.5}]}
    for sides in ({0: fast, 1: slow}, {0: slow, 1: fast}):
        point = liberty.slowest_side({("Q", 0): sides})[("Q", 0)][1][0]
        assert point == {"data_delay": 3.0, "data_slew": 5.0, "high": 0.5}


def test_constraint_tables_keep_their_order_whatever_order_the_runs_finished_in():
    edges = {"rise": {(1, 2): 3.0}, "fall": {(1, 2): 4.0}}
    for order in (("setup_rising", "hold_falling"), ("hold_falling", "setup_rising")):
        tables = liberty.constraint_tables({check: edges for check in order}, "A", ([1], [2]))
        assert list(tables) == ["setup_rising", "hold_falling"]
    assert liberty.constraint_tables({"hold_falling": edges}, "A_N", ([1], [2]))["hold_falling"] == {
        "rise_constraint": [[4.0]], "fall_constraint": [[3.0]]}


def test_p_cell_without_constraints_or_load_limit_combines():
    figures = {"p": {"pins": {"leakage": {"s": 1.0}}, "arcs": {("Q", 0): {0: {1: [{"high": 0.4, "data_delay": 1.0}]},
                                                                          1: {1: [{"high": 0.2, "data_delay": 2.0}]}}}}}
    cell = liberty.combine(figures)["p"]
    assert set(cell) == {"pins", "arcs"}
    assert cell["arcs"][("Q", 0)][1][0] == {"high": 0.2, "data_delay": 2.0}


def test_p_swing_takes_the_highest_start_and_lowest_end_in_both_orders(capsys):
    low = {"start": -0.02, "high": 0.20}
    high = {"start": 0.01, "high": 0.40}
    for first, second in ((low, high), (high, low)):
        cells = {"kd_dyp_inv_1": {"arcs": {("Q", 0): {1: [first, second]}}}}
        swing(TYPICAL, cells)
        assert "rises from 0.0100 V or lower to 0.2000 V or higher" in capsys.readouterr().out
    cells = {"kd_dyp_inv_1": {"arcs": {("Q", 0): {1: [{"start": 0.03, "high": 0.40}]}}}}
    with pytest.raises(SystemExit):
        swing(TYPICAL, cells)


def p_wave(path, delays):
    """A P data run and a P clock run written as ngspice would, with straight edges that cross the
    thresholds at known delays."""
    vdd, full = TYPICAL.vdd, 25e-12
    (rise, fall), drive, stop = arcs.p_edges(full, TYPICAL)
    time = numpy.arange(0, stop + 1e-12, 0.5e-12)
    clk = numpy.interp(time, [rise, rise + full, fall, fall + full], [0, vdd, vdd, 0])

    # The driven pin falls at 20 V/ns from VDD to 0.2 V, through VDD/2 at middle
    middle = drive + 100e-12
    pin = numpy.interp(time, [middle - vdd / 2 / 20e9, middle + (vdd / 2 - 0.2) / 20e9], [vdd, 0.2])

    # Q rises at 10 V/ns to 0.5 V and falls at 10 V/ns, crossing 6 % of VDD at the set delays
    up = arcs.P.output * vdd / 10e9
    down = (0.5 - arcs.P.output * vdd) / 10e9
    up_1 = middle + delays["data"] - up
    down_1 = fall + full / 2 + delays["fall_1"] - down
    q = numpy.interp(time, [up_1, up_1 + 50e-12, down_1, down_1 + 50e-12], [0, 0.5, 0.5, 0])
    numpy.savetxt(path / "load0.txt", numpy.column_stack([time, clk, pin, q, 0 * q, 0 * q]))

    # The clock run: CLK rises and falls with the pin low from the start
    (rise, fall), stop = arcs.clock_edges(full)
    time = numpy.arange(0, stop + 1e-12, 0.5e-12)
    clk = numpy.interp(time, [rise, rise + full, fall, fall + full], [0, vdd, vdd, 0])
    up_2 = rise + full / 2 + delays["rise_2"] - up
    down_2 = fall + full / 2 + delays["fall_2"] - down
    q = numpy.interp(time, [up_2, up_2 + 50e-12, down_2, down_2 + 50e-12], [0, 0.5, 0.5, 0])
    numpy.savetxt(path / "clock0.txt", numpy.column_stack([time, clk, 0 * q + 0.2, q, 0 * q, 0 * q]))


def test_p_delays_from_known_edges_in_both_orders(tmp_path):
    for first, second in ((40e-12, 70e-12), (70e-12, 40e-12)):
        p_wave(tmp_path, {"data": 30e-12, "fall_1": first, "rise_2": 55e-12, "fall_2": second})
        point = arcs.p_evaluate(tmp_path, "Q", TYPICAL, 25e-12, [1e-15], "driver = 2e-15\nwire = 0.001\n")[0]
        print(point)
        assert point["data_delay"] == pytest.approx(30e-12, abs=0.05e-12)
        assert point["clock_rise_delay"] == pytest.approx(55e-12, abs=0.05e-12)
        assert point["clock_fall_delay"] == pytest.approx(70e-12, abs=0.05e-12)

        # 2 % to 10 % of VDD at 10 V/ns, and the driven pin's 45 % to 85 % at 20 V/ns
        assert point["data_slew"] == pytest.approx(arcs.P.span * TYPICAL.vdd / 10e9, rel=1e-3)
        assert point["input_slew"] == pytest.approx(arcs.N.span * TYPICAL.vdd / 20e9, rel=1e-3)
        assert point["high"] == pytest.approx(0.5) and point["driver"] == 2e-15


def test_p_output_that_rises_only_after_clk_falls_fails(tmp_path):
    # A P stage too slow to reach 6 % of VDD within its evaluation must not take its rise from the next one
    (_, fall), drive, _ = arcs.p_edges(25e-12, TYPICAL)
    p_wave(tmp_path, {"data": fall - drive, "fall_1": 40e-12, "rise_2": 55e-12, "fall_2": 40e-12})
    with pytest.raises(measure.MeasureError):
        arcs.p_evaluate(tmp_path, "Q", TYPICAL, 25e-12, [1e-15], "driver = 1e-15\nwire = 0.001\n")


def test_p_run_without_the_driver_search_fails(tmp_path):
    p_wave(tmp_path, {"data": 30e-12, "fall_1": 40e-12, "rise_2": 55e-12, "fall_2": 40e-12})
    with pytest.raises(spice.SpiceError):
        arcs.p_evaluate(tmp_path, "Q", TYPICAL, 25e-12, [1e-15], "")


# What the characteriser knows of each cell

def test_functions_and_conditions_of_each_cell():
    functions = {name: (cell.function("Q"), cell.function("Q_N")) for name, cell in CELLS.items()}
    assert functions == {
        "kd_dyn_inv_1": ("!(CLK & A)", "!(CLK & A_N)"),
        "kd_dyn_buf_1": ("!(CLK & A_N)", "!(CLK & A)"),
        "kd_dyn_mux2_1": ("!(CLK & (A_N & S_N | B_N & S))", "!(CLK & (A & S_N | B & S))"),
        "kd_dyp_inv_1": ("CLK & !A", "CLK & !A_N"),
        "kd_dyp_mux2_1": ("CLK & (!A_N & !S | !B_N & !S_N)", "CLK & (!A & !S | !B & !S_N)"),
    }
    mux = CELLS["kd_dyp_mux2_1"]
    assert mux.falling({"A": 1, "S": 0}) == ("A_N", ["A", "S_N", "!S"])
    assert CELLS["kd_dyp_inv_1"].falling({"A": 0}) == ("A", ["A_N"])
    assert CELLS["kd_dyn_buf_1"].literals({"A": 0}) == ["A_N", "!A"]
    assert CELLS["kd_dyn_buf_1"].literals({"A": 0}, true_first=True) == ["!A", "A_N"]


def test_multiplexers_switch_the_selected_input():
    for name in ("kd_dyn_mux2_1", "kd_dyp_mux2_1"):
        cell = CELLS[name]
        for a, b, s in [(0, 1, 0), (1, 0, 0), (0, 1, 1), (1, 0, 1)]:
            value = b if s else a
            # An N output discharges to 0, and a P output charges to 1
            expected = ("Q_N" if value else "Q") if cell.kind == "n" else ("Q" if value else "Q_N")
            assert cell.switched({"A": a, "B": b, "S": s}) == expected
    assert CELLS["kd_dyp_mux2_1"].switched({"A": None, "B": None, "S": 0}) is None
    garbled = Cell("x", "n", ("A",), {"Q": [{"A": 1}], "Q_N": [{"A": 1}]})
    with pytest.raises(ValueError):
        garbled.switched({"A": 1})


def test_levels_are_those_of_the_configuration():
    with open(ROOT / "signoff" / "keldyn.toml", "rb") as handle:
        entries = {cell["name"]: cell for cell in tomllib.load(handle)["cell"]}
    for name in ("kd_dyp_inv_1", "kd_dyp_mux2_1"):
        for pin in CELLS[name].driven:
            assert entries[name]["levels"][pin] == ["nlow", f"vdd - {N_DROP}"]
        assert entries[name]["levels"]["Q"] == [P_LOW, P_HIGH]

    # The characteriser drives a fallen pin at each corner's nlow
    for corner in CORNERS.values():
        volts = arcs.levels(CELLS["kd_dyp_inv_1"], {"A": 0}, corner)
        assert volts == {"A": corner.nlow, "A_N": pytest.approx(corner.vdd - N_DROP)}
    assert CORNERS["slow_1p08V_m40C"].nlow == 0.30 and CORNERS["typ_1p20V_25C"].nlow == 0.40


# The committed Liberty against simulations written apart from the characteriser

def test_delay_against_a_second_simulation(tmp_path):
    path = ROOT / "lib" / "keldyn_typ_1p20V_25C.lib"
    fall, slew, load = table_entry(path, "Q", "cell_fall", 0, 4)
    rise, _, _ = table_entry(path, "Q", "cell_rise", 0, 4)
    values = run_case(tmp_path, "clk_to_q.sp", TYPICAL, 25, {"slew": f"{slew}n", "cload": f"{load}p"})
    print(f"cell_fall {fall} ns, ngspice {values['fall_delay'] * 1e9:.4f} ns; "
          f"cell_rise {rise} ns, ngspice {values['rise_delay'] * 1e9:.4f} ns")
    assert fall == pytest.approx(values["fall_delay"] * 1e9, rel=0.05)
    assert rise == pytest.approx(values["rise_delay"] * 1e9, rel=0.05)


def test_p_delay_against_a_second_simulation(tmp_path):
    # Read the A to Q rise and the CLK to Q fall along the slew axis at 3 fF
    rows = {}
    for related, kind in (("A", "cell_rise"), ("CLK", "cell_fall")):
        rows[kind] = [table_entry(P_LIBRARY, "Q", kind, index, 2, cell_name="kd_dyp_inv_1", related=related)
                      for index in range(5)]
    slews = [slew for _, slew, _ in rows["cell_rise"]]
    load = rows["cell_rise"][0][2]
    assert load == pytest.approx(0.003)

    # The N output's slew at the N thresholds, carried to the P thresholds as OpenSTA does
    values = run_case(tmp_path, "p_data_to_q.sp", TYPICAL, 25, {"edge": "75p", "cdrive": "3f", "cload": f"{load}p"},
                      cell=("kd_dyn_inv_1", "kd_dyp_inv_1"))
    slew = values["a_slew"] * 1e9 * arcs.P.span / arcs.N.span
    rise = numpy.interp(slew, slews, [value for value, _, _ in rows["cell_rise"]])
    fall = rows["cell_fall"][1][0]
    assert rows["cell_fall"][1][1] == pytest.approx(75e-3 * arcs.P.span)
    print(f"A slew {slew:.5f} ns at the P thresholds: cell_rise {rise:.5f} ns, "
          f"ngspice {values['rise_delay'] * 1e9:.5f} ns; "
          f"CLK to Q cell_fall {fall} ns, ngspice {values['fall_delay'] * 1e9:.5f} ns; Q at {values['q_high']:.3f} V")
    assert slews[0] < slew < slews[-1]
    assert rise == pytest.approx(values["rise_delay"] * 1e9, rel=0.05)
    assert fall == pytest.approx(values["fall_delay"] * 1e9, rel=0.05)


@pytest.mark.parametrize("corner_name", ["slow_1p08V_m40C", "slow_1p08V_125C"])
def test_slow_tables_against_a_second_simulation(tmp_path, corner_name):
    corner = CORNERS[corner_name]
    path = ROOT / "lib" / f"keldyn_{corner_name}.lib"
    fall, slew, load = table_entry(path, "Q", "cell_fall", 0, 4)
    transition, _, _ = table_entry(path, "Q", "fall_transition", 0, 4)
    values = run_case(tmp_path, "clk_to_q.sp", corner, corner.temp, {"slew": f"{slew}n", "cload": f"{load}p"})
    print(f"{corner_name}: cell_fall {fall} ns, fall_transition {transition} ns; "
          f"ngspice {values['fall_delay'] * 1e9:.4f} ns and {values['fall_slew'] * 1e9:.4f} ns")
    assert fall == pytest.approx(values["fall_delay"] * 1e9, rel=0.05)
    assert transition == pytest.approx(values["fall_slew"] * 1e9, rel=0.05)


def test_slow_cold_evaluates_slower_than_slow_hot():
    cold, _, _ = table_entry(ROOT / "lib" / "keldyn_slow_1p08V_m40C.lib", "Q", "cell_fall", 0, 4)
    hot, _, _ = table_entry(ROOT / "lib" / "keldyn_slow_1p08V_125C.lib", "Q", "cell_fall", 0, 4)
    print(f"cell_fall at 0.01 ns and the largest load: {cold} ns at -40 C, {hot} ns at 125 C")
    assert cold > 1.05 * hot


def evaluates(values, corner):
    return values["qn_lowest"] >= corner.vdd - 0.05 and values["q_end"] <= constraints.low_limit(corner)


@pytest.mark.parametrize("kind, kind_name, late, index", [
    ("setup_rising", "rise_constraint", 0, (0, 0)),
    ("hold_falling", "fall_constraint", 1, (2, 1)),
])
def test_data_check_holds_at_its_value_and_fails_short_of_it(tmp_path, kind, kind_name, late, index):
    path = ROOT / "lib" / "keldyn_typ_1p20V_25C.lib"
    value, clock, data = table_entry(path, "A", kind_name, *index, timing_type=kind)
    assert value > 0.01
    half = TYPICAL.tclk / 2
    params = {"clock": f"{clock}n", "data": f"{data}n", "late": late, "half": half}
    at_value = run_case(tmp_path / "at", "data_check.sp", TYPICAL, 25, dict(params, offset=f"{value}n"))
    short = run_case(tmp_path / "short", "data_check.sp", TYPICAL, 25, dict(params, offset=f"{0.7 * value}n"))
    assert evaluates(at_value, TYPICAL)
    if kind == "hold_falling":
        assert not evaluates(short, TYPICAL)
        return

    # A setup also keeps the charge from the CLK edge on within its limit of an early edge's
    early = run_case(tmp_path / "early", "data_check.sp", TYPICAL, 25, dict(params, offset="0.5n"))
    shift = constraints.CHARGE_SHIFT / constraints.INTEGRATOR
    print(f"charge from the CLK edge: {at_value['cycle_charge']:.4f}, {short['cycle_charge']:.4f} fC against "
          f"{early['cycle_charge']:.4f} fC with an early edge")
    assert abs(at_value["cycle_charge"] - early["cycle_charge"]) <= shift
    assert not evaluates(short, TYPICAL) or abs(short["cycle_charge"] - early["cycle_charge"]) > shift


@pytest.mark.parametrize("corner_name", ["slow_1p08V_125C", "slow_1p08V_m40C"])
def test_max_capacitance_is_the_edge_of_the_slow_low_level_less_the_margin(tmp_path, corner_name):
    with open(ROOT / "lib" / "keldyn_loads.csv") as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row["corner"] == corner_name and row["cell"] == "kd_dyn_inv_1"]
    assert len(rows) == 1
    edge = rows[0]
    extra = float(edge["extra_fF"])
    text = (ROOT / "lib" / f"keldyn_{corner_name}.lib").read_text()
    text = text[text.index("cell (kd_dyn_inv_1)"):]
    limit = float(re.search(r"pin \(Q\)\s*\{[^}]*?max_capacitance : (\S+);", text)[1])
    assert limit * 1e3 == pytest.approx(float(edge["max_capacitance_fF"]), rel=1e-3)
    assert float(edge["max_capacitance_fF"]) == pytest.approx(float(edge["edge_fF"]) - float(edge["margin_fF"]),
                                                               abs=2e-3)
    assert float(edge["margin_fF"]) > 0
    result = subprocess.run(["signoff", "sim", "signoff/keldyn.toml", "swing", "--corner", corner_name, "-j", "1",
                             "--samples", "0", "--at", f"cextra={extra}e-15,{extra + 0.3}e-15",
                             "--out", str(tmp_path / "sim")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout[-3000:])

    # signoff sim exits 1 when a row misses, as the point past the edge must
    assert result.returncode in (0, 1)
    with open(tmp_path / "sim" / "spec" / "values.csv") as handle:
        lows = {float(re.search(r"cextra=(\S+)", row["where"])[1]): float(row["value"])
                for row in csv.DictReader(handle) if row["row"] == "n_low_slow_inv_q"}
    print(lows)
    assert sorted(lows) == [pytest.approx(extra * 1e-15), pytest.approx((extra + 0.3) * 1e-15)]
    at_edge, past = (lows[key] for key in sorted(lows))
    assert at_edge <= 0.30 < past


def test_evaluation_leakage_against_a_second_simulation(tmp_path):
    text = (ROOT / "lib" / "keldyn_typ_1p20V_25C.lib").read_text()
    text = text[text.index("cell (kd_dyn_inv_1)"):]
    leakage = float(re.search(r'when : "CLK & A & !A_N";\s*value : (\S+);', text)[1])
    values = run_case(tmp_path, "leakage.sp", TYPICAL, 25, {})
    power = -values["supply_current"] * TYPICAL.vdd * 1e12
    print(f"leakage in Liberty {leakage} pW, second simulation {power:.4g} pW")
    assert leakage == pytest.approx(power, rel=0.05)


# The lane rows at max_capacitance follow the N Liberty: cextra is the whole load less the wire and P pin
def test_lane_rows_at_max_load_follow_the_liberty():
    with open(ROOT / "signoff" / "keldyn.limits.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if "_max_load_" in row["name"]
                and row["figure"] in ("lane.lane_p_diff", "lane.fmax_mhz")]
    with open(ROOT / "lib" / "keldyn_loads.csv") as handle:
        loads = {row["corner"]: row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                 if row["cell"] == "kd_dyn_mux2_1"}
    checked = set()
    for row in rows:
        (corner,) = row["corners"]
        text = (ROOT / "lib" / f"keldyn_{corner}.lib").read_text()
        text = text[text.index("cell (kd_dyn_mux2_1)"):]
        limits = [float(re.search(rf"pin \({pin}\)\s*\{{[^}}]*?max_capacitance : (\S+);", text)[1]) * 1e3
                  for pin in ("Q", "Q_N")]
        wire_and_pin = float(loads[corner]["edge_fF"]) - float(loads[corner]["extra_fF"])
        print(f"{row['name']}: cextra {row['at']['cextra'] * 1e15:.3f} fF, max_capacitance {limits} fF, "
              f"wire and P pin {wire_and_pin:.3f} fF")
        assert limits[0] == limits[1]
        assert row["at"]["cextra"] * 1e15 == pytest.approx(limits[0] - wire_and_pin, abs=2e-3)
        checked.add((row["figure"], corner))
    assert len(checked) == 2 * len(loads) == 8
