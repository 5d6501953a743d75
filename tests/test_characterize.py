# Characteriser: its parts against worked values, and its Liberty against simulations written apart from it

import csv
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from keldyn.characterize import constraints, corners, liberty, maxcap, measure, spice
from keldyn.characterize.__main__ import main as characterize
from keldyn.characterize.cells import CELLS

import spicecases

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterize"
CORNERS = {corner.name: corner for corner in corners.load(ROOT / "signoff" / "keldyn.limits.toml")}
TYPICAL = CORNERS["typ_1p20V_25C"]
SLOW = CORNERS["slow_1p08V_125C"]


def run_case(folder, name, corner, temp, params):
    """Run a case deck at a corner with its .param line replaced, and return its figures."""
    spice.prepare(folder)
    shutil.copy(spicecases.extracted("kd_dyn_inv_1"), folder)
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


def table_entry(path, pin, kind, index_1, index_2, timing_type=None):
    """One value of a table of kd_dyn_inv_1 in a committed Liberty, read with plain patterns."""
    text = Path(path).read_text()
    cell = text[text.index("cell (kd_dyn_inv_1)"):]
    cell = cell[:cell.index("\n  cell (") if "\n  cell (" in cell else len(cell)]
    pin_text = cell[cell.index(f"pin ({pin})"):]
    pin_text = pin_text[:pin_text.index("\n    }\n") + 1]
    if timing_type:
        pin_text = pin_text[pin_text.index(f"timing_type : {timing_type};"):]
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
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, wave, 1.5, +1)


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
    deck = constraints.deck(CELLS["kd_dyn_inv_1"], "setup_rising", "rise", TYPICAL, 25, 10e-12, 10e-12, steps=1)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, folder)


def test_missing_netlist_stops_the_command(tmp_path):
    with pytest.raises(SystemExit) as stop:
        characterize(["kd_dyn_inv_1", "--netlists", str(tmp_path)])
    assert stop.value.code != 0


# Verdicts, evaluated by ngspice just inside and just past each limit

def ngspice_verdict(tmp_path, expression, values):
    lines = ["* verdict", "r1 1 0 1", ".control"] + [f"let {name} = {value}" for name, value in values.items()]
    lines += [f"let verdict = {expression}", "echo verdict = $&verdict", "quit", ".endc", ".end", ""]
    return spice.printed(spice.run("\n".join(lines), spice.prepare(tmp_path)))["verdict"]


@pytest.mark.parametrize("lowest, final, expected", [
    (1.15, 0.40, 1), (1.1499, 0.40, 0), (1.15, 0.4001, 0), (1.20, 0.20, 1)])
def test_data_check_verdict_at_its_limits(tmp_path, lowest, final, expected):
    assert ngspice_verdict(tmp_path, constraints.verdict(TYPICAL), {"lowest": lowest, "final": final}) == expected


@pytest.mark.parametrize("q_low, qn_low, expected", [
    (0.30, 0.30, 1), (0.3001, 0.20, 0), (0.20, 0.3001, 0)])
def test_load_verdict_at_the_slow_limit(tmp_path, q_low, qn_low, expected):
    assert ngspice_verdict(tmp_path, maxcap.verdict(SLOW), {"q_low": q_low, "qn_low": qn_low}) == expected


def test_undecided_search_fails(tmp_path, monkeypatch):
    cell = CELLS["kd_dyn_inv_1"]
    for printed in ("ends = 1 1\nresult = 1e-11\n", "ends = 0 0\nresult = 1e-11\n", "ends = 0 1\n"):
        monkeypatch.setattr(spice, "run", lambda deck, folder, printed=printed: printed)
        with pytest.raises(spice.SpiceError):
            constraints.search(tmp_path, cell, "setup_rising", "rise", TYPICAL, 25, 10e-12, 10e-12)
    monkeypatch.setattr(spice, "run", lambda deck, folder: "ends = 0 1\nresult = 2.5e-11\n")
    assert constraints.search(tmp_path, cell, "setup_rising", "rise", TYPICAL, 25, 10e-12, 10e-12) == pytest.approx(2.5e-11 + constraints.MARGIN)


# The worse temperature in either order

def test_worse_of_two_temperatures_in_both_orders():
    hot = {"cell": {"pins": {"leakage": {"s": 5.0}}, "arcs": {"Q": {1: [{"fall_delay": 2.0}]}},
                    "constraints": {"setup_rising": {"rise": {(1, 1): 3.0}}},
                    "max_capacitance": {"capacitance": 10.0, "extra": 6.0, "level": 0.3}}}
    cold = {"cell": {"pins": {"leakage": {"s": 1.0}}, "arcs": {"Q": {1: [{"fall_delay": 4.0}]}},
                     "constraints": {"setup_rising": {"rise": {(1, 1): 1.0}}},
                     "max_capacitance": {"capacitance": 12.0, "extra": 7.0, "level": 0.3}}}
    for order in ({125: hot, -40: cold}, {-40: cold, 125: hot}):
        cell = liberty.combine(order)["cell"]
        assert cell["pins"]["leakage"]["s"] == 5.0
        assert cell["arcs"]["Q"][1][0]["fall_delay"] == 4.0
        assert cell["constraints"]["setup_rising"]["rise"][(1, 1)] == 3.0
        assert cell["max_capacitance"]["capacitance"] == 10.0
    with pytest.raises(ValueError):
        liberty.combine({})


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


def test_slow_table_is_the_worse_of_hot_and_cold(tmp_path):
    path = ROOT / "lib" / "keldyn_slow_1p08V_125C.lib"
    fall, slew, load = table_entry(path, "Q", "cell_fall", 0, 4)
    transition, _, _ = table_entry(path, "Q", "fall_transition", 0, 4)
    measured = {}
    for temp in (125, -40):
        values = run_case(tmp_path / str(temp), "clk_to_q.sp", SLOW, temp, {"slew": f"{slew}n", "cload": f"{load}p"})
        measured[temp] = (values["fall_delay"] * 1e9, values["fall_slew"] * 1e9)
    print(f"cell_fall {fall} ns, fall_transition {transition} ns; ngspice {measured[125]} ns at 125 C, "
          f"{measured[-40]} ns at -40 C")
    assert measured[-40][0] > 1.05 * measured[125][0]
    assert fall == pytest.approx(max(delay for delay, _ in measured.values()), rel=0.05)
    assert transition == pytest.approx(max(slew_ for _, slew_ in measured.values()), rel=0.05)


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
    assert not evaluates(short, TYPICAL)


def test_max_capacitance_is_the_edge_of_the_slow_low_level(tmp_path):
    with open(ROOT / "lib" / "keldyn_loads.csv") as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row["corner"] == SLOW.name and row["cell"] == "kd_dyn_inv_1"]
    edge = min(rows, key=lambda row: float(row["extra_fF"]))
    extra = float(edge["extra_fF"])
    text = (ROOT / "lib" / f"keldyn_{SLOW.name}.lib").read_text()
    text = text[text.index("cell (kd_dyn_inv_1)"):]
    limit = float(re.search(r"pin \(Q\)\s*\{[^}]*?max_capacitance : (\S+);", text)[1])
    assert limit * 1e3 == pytest.approx(float(edge["max_capacitance_fF"]), rel=1e-3)
    result = subprocess.run(["signoff", "sim", "signoff/keldyn.toml", "swing", "--corner", SLOW.name, "-j", "1",
                             "--samples", "0",
                             "--at", f"temp={edge['temp']}", "--at", f"cextra={extra}e-15,{extra + 0.3}e-15",
                             "--out", str(tmp_path / "sim")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout[-3000:])

    # signoff sim exits 1 when a row misses, as the point past the edge must
    assert result.returncode in (0, 1)
    with open(tmp_path / "sim" / "spec" / "values.csv") as handle:
        lows = {row["where"]: float(row["value"]) for row in csv.DictReader(handle)
                if row["row"] == "n_low_slow_inv_q"}
    print(lows)
    assert len(lows) == 2
    at_edge = next(value for where, value in lows.items() if f"cextra={extra}e-15" in where)
    past = next(value for where, value in lows.items() if f"cextra={extra}e-15" not in where)
    assert at_edge <= 0.30 < past


def test_evaluation_leakage_against_a_second_simulation(tmp_path):
    text = (ROOT / "lib" / "keldyn_typ_1p20V_25C.lib").read_text()
    text = text[text.index("cell (kd_dyn_inv_1)"):]
    leakage = float(re.search(r'when : "CLK & A & !A_N";\s*value : (\S+);', text)[1])
    values = run_case(tmp_path, "leakage.sp", TYPICAL, 25, {})
    power = -values["supply_current"] * TYPICAL.vdd * 1e12
    print(f"leakage in Liberty {leakage} pW, second simulation {power:.4g} pW")
    assert leakage == pytest.approx(power, rel=0.05)
