# C_S sizing study: its forms against worked arithmetic, its reading of the signoff figures, and its measurements

import hashlib
import json
import re
import shutil
from pathlib import Path

import numpy
import pytest

from keldyn.characterize import corners, spice
from keldyn.studies import cs_sizing

import spicecases

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cs_sizing"
LIMITS = CASES / "limits.toml"
CORNERS = {corner.name: corner for corner in corners.load(ROOT / "signoff" / "keldyn.limits.toml")}
TYPICAL = CORNERS["typ_1p20V_25C"]


def run_folder(tmp_path, report="report.json", values="values.csv"):
    """A signoff output folder holding one of the case reports and value tables."""
    (tmp_path / "spec").mkdir(parents=True, exist_ok=True)
    if report:
        shutil.copy(CASES / report, tmp_path / "report.json")
    if values:
        shutil.copy(CASES / values, tmp_path / "spec" / "values.csv")
    return tmp_path


# Sizing forms against worked arithmetic

def test_n_stage_worked_example_with_the_level_above_the_swing():
    # VDD = 1.2 V, C_out = 10 fF, C_S = 5 fF:
    # V_NL = 1.2 * 10 / (5 + 10) = 0.8 V, so the swing is 1.2 - 0.8 = 0.4 V and V_NL lies above it.
    # Back: C_S = 10 * (1.2 - 0.8) / 0.8 = 5 fF.
    # Eq. 2 with |Vt,p| = 0.4 V: V_SWING = 5 * (1.2 - 0.4) / (5 + 10) = 0.26667 V.
    level = cs_sizing.n_level(5e-15, 10e-15, 1.2)
    assert level == pytest.approx(0.8)
    assert level > 1.2 - level
    assert cs_sizing.n_capacitance(10e-15, 1.2, 0.8) == pytest.approx(5e-15)
    assert cs_sizing.eq2_swing(5e-15, 10e-15, 1.2, 0.4) == pytest.approx(0.8 / 3)
    assert cs_sizing.eq2_capacitance(10e-15, 0.8 / 3, 1.2, 0.4) == pytest.approx(5e-15)


def test_p_stage_worked_example_with_the_level_above_the_swing():
    # VDD = 1.08 V, V_NL = 0.30 V, |Vt,p| = 0.45 V, C_S = 6 fF, C_out = 10 fF:
    # dV = 6 / 10 * (1.08 - 0.30 - 0.45) = 0.6 * 0.33 = 0.198 V, below V_NL = 0.30 V.
    # Back: C_S = 10 * 0.198 / 0.33 = 6 fF.
    # Eq. 2: V_SWING = 6 * (1.08 - 0.45) / (6 + 10) = 3.78 / 16 = 0.23625 V.
    swing = cs_sizing.p_swing(6e-15, 10e-15, 1.08, 0.30, 0.45)
    assert swing == pytest.approx(0.198)
    assert 0.30 > swing
    assert cs_sizing.p_capacitance(10e-15, 0.198, 1.08, 0.30, 0.45) == pytest.approx(6e-15)
    assert cs_sizing.eq2_swing(6e-15, 10e-15, 1.08, 0.45) == pytest.approx(0.23625)


@pytest.mark.parametrize("form, arguments", [
    # Zero: 1.0 - 0.5 - 0.5, and negative: 1.08 - 0.68 - 0.45 = -0.05 V (an N swing of 0.68 V at slow)
    (cs_sizing.eq2_capacitance, (10e-15, 0.5, 1.0, 0.5)),
    (cs_sizing.eq2_capacitance, (10e-15, 0.68, 1.08, 0.45)),
    (cs_sizing.p_capacitance, (10e-15, 0.2, 1.0, 0.5, 0.5)),
    (cs_sizing.p_capacitance, (10e-15, 0.2, 1.08, 0.68, 0.45)),
    (cs_sizing.p_swing, (6e-15, 10e-15, 1.0, 0.5, 0.5)),
    (cs_sizing.p_swing, (6e-15, 10e-15, 1.08, 0.68, 0.45)),
    (cs_sizing.p_swing, (6e-15, 0.0, 1.08, 0.30, 0.45)),
    (cs_sizing.p_swing, (6e-15, -1e-15, 1.08, 0.30, 0.45)),
    (cs_sizing.n_capacitance, (10e-15, 1.2, 0.0)),
    (cs_sizing.n_capacitance, (10e-15, 1.2, -0.1)),
    (cs_sizing.n_level, (5e-15, -5e-15, 1.2)),
    (cs_sizing.n_level, (5e-15, -6e-15, 1.2)),
    (cs_sizing.eq2_swing, (5e-15, -5e-15, 1.2, 0.4)),
    (cs_sizing.eq2_swing, (5e-15, 10e-15, 1.2, 1.2)),
    (cs_sizing.eq2_swing, (5e-15, 10e-15, 1.2, 1.3)),
])
def test_zero_or_negative_denominator_fails(form, arguments):
    with pytest.raises(cs_sizing.StudyError):
        form(*arguments)


def test_tolerance_just_past_its_limit():
    flagged = cs_sizing.off({"over": 0.2001, "inside": 0.1999, "under": -0.2001, "short": -0.1999})
    assert flagged == ["over", "under"]
    with pytest.raises(cs_sizing.StudyError):
        cs_sizing.error(0.2, 0.0)


# Reading the signoff figures

def test_report_gives_the_point_asked_for(tmp_path):
    report = cs_sizing.Report(run_folder(tmp_path), LIMITS)
    assert report.value("swing.inv_q_low", {"cextra": 0.0}, "typ_1p20V_25C") == 0.2031116
    assert report.value("swing.inv_q_low", {"cextra": 6e-15}, "typ_1p20V_25C") == 0.294176
    assert report.value("swing.inv_q_low", {"cextra": 0.0}, "fast_1p32V_m40C") == 0.2254038
    assert report.value("swing.inv_q_low", {"cextra": 0.0}, "slow_1p08V_125C") == 0.1863991
    assert report.value("swing.inv_q_low", {"cextra": 0.0}, "slow_1p08V_m40C") == 0.174185
    assert report.value("nora.p_diff", {"cextra": 0.0, "pextra": 0.0}, "typ_1p20V_25C") == 0.830227

    # Refuse a point that no row ran, one with a parameter left out, and an unknown corner
    with pytest.raises(cs_sizing.StudyError, match="no value"):
        report.value("nora.p_diff", {"cextra": 0.0, "pextra": 0.0}, "slow_1p08V_m40C")
    with pytest.raises(cs_sizing.StudyError, match="no value"):
        report.value("nora.p_diff", {"cextra": 0.0}, "typ_1p20V_25C")
    with pytest.raises(cs_sizing.StudyError, match="unknown corner"):
        report.value("swing.inv_q_low", {"cextra": 0.0}, "slow_1p08V_m40")


def test_values_of_the_old_form_with_temp_are_not_taken(tmp_path):
    # A temp parameter is one that the point does not set, so the slow rows have no value at all
    report = cs_sizing.Report(run_folder(tmp_path, values="values_with_temp.csv"), LIMITS)
    assert report.value("swing.inv_q_low", {"cextra": 0.0}, "typ_1p20V_25C") == 0.2031116
    for corner in ("slow_1p08V_125C", "slow_1p08V_m40C"):
        with pytest.raises(cs_sizing.StudyError, match="no value"):
            report.value("swing.inv_q_low", {"cextra": 0.0}, corner)


def test_unreadable_limits_fail(tmp_path):
    folder = run_folder(tmp_path / "run")
    with pytest.raises(cs_sizing.StudyError, match="unreadable"):
        cs_sizing.Report(folder, tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "typ_1p20V_25C\n')
    with pytest.raises(cs_sizing.StudyError, match="unreadable"):
        cs_sizing.Report(folder, garbled)


def test_report_without_the_figure_fails(tmp_path):
    report = cs_sizing.Report(run_folder(tmp_path, report="report_no_figure.json"), LIMITS)
    assert report.value("swing.inv_q_low", {"cextra": 0.0}, "typ_1p20V_25C") == 0.2031116
    with pytest.raises(cs_sizing.StudyError, match="missing"):
        report.value("nora.p_diff", {"cextra": 0.0, "pextra": 0.0}, "typ_1p20V_25C")
    with pytest.raises(cs_sizing.StudyError, match="no spec row"):
        report.value("nora.p_low", {"cextra": 0.0, "pextra": 0.0}, "typ_1p20V_25C")


def test_report_with_a_non_number_fails(tmp_path):
    report = cs_sizing.Report(run_folder(tmp_path, report="report_not_number.json"), LIMITS)
    with pytest.raises(cs_sizing.StudyError, match="no number"):
        report.value("nora.p_diff", {"cextra": 0.0, "pextra": 0.0}, "typ_1p20V_25C")


def test_missing_report_or_values_fail(tmp_path):
    with pytest.raises(cs_sizing.StudyError, match="report.json is missing"):
        cs_sizing.Report(run_folder(tmp_path / "no_report", report=None), LIMITS)
    with pytest.raises(cs_sizing.StudyError, match="values.csv is missing"):
        cs_sizing.Report(run_folder(tmp_path / "no_values", values=None), LIMITS)
    (tmp_path / "garbled").mkdir()
    (run_folder(tmp_path / "garbled") / "report.json").write_text('{"checks": {"spec": ')
    with pytest.raises(cs_sizing.StudyError, match="unreadable"):
        cs_sizing.Report(tmp_path / "garbled", LIMITS)
    (run_folder(tmp_path / "no_spec") / "report.json").write_text('{"checks": {"lvs": {}}}')
    with pytest.raises(cs_sizing.StudyError, match="no spec check"):
        cs_sizing.Report(tmp_path / "no_spec", LIMITS)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(cs_sizing.StudyError, match="not a number"):
        cs_sizing.Report(run_folder(tmp_path, values="values_garbled.csv"), LIMITS)
    lines = (CASES / "values.csv").read_text().splitlines()
    for broken in ("n_low_inv_q,typ_1p20V_25C cextra,0.2,V,layout", "n_low_inv_q,,0.2,V,layout",
                   "n_low_inv_q,typ_1p20V_25C cextra=0 sample,0.2,V,layout",
                   "n_low_inv_q,slow_1p08V_m40C cextra=0,nan,V,layout",
                   "n_low_inv_q,slow_1p08V_m40C cextra=0x,0.2,V,layout"):
        (tmp_path / "spec" / "values.csv").write_text("\n".join(lines + [broken]) + "\n")
        with pytest.raises(cs_sizing.StudyError):
            cs_sizing.Report(tmp_path, LIMITS)


def test_two_values_at_one_point_fail_in_either_order(tmp_path):
    lines = (CASES / "values_twice.csv").read_text().splitlines()
    point = {"cextra": 0.0, "pextra": 0.0}
    for order in (lines, lines[:1] + lines[:0:-1]):
        folder = run_folder(tmp_path)
        (folder / "spec" / "values.csv").write_text("\n".join(order) + "\n")
        with pytest.raises(cs_sizing.StudyError, match="different values"):
            cs_sizing.Report(folder, LIMITS).value("nora.p_diff", point, "typ_1p20V_25C")


def test_study_that_cannot_start_fails(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("params = {tclk = 2e-9, nlow = 0.30}", "params = {tclk = 2e-9}"))
    folder = run_folder(tmp_path / "run")
    for arguments, message in ((["--report", str(tmp_path / "none")], "report.json is missing"),
                               (["--report", str(folder), "--limits", str(limits)], "nlow"),
                               (["--report", str(folder)], "did not read")):
        assert cs_sizing.main(arguments + ["--out", str(tmp_path / "study")]) == 1
        assert message in capsys.readouterr().err
    assert not (tmp_path / "study").exists()


def test_an_input_changed_after_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    deck = Path("bench.sp")
    deck.write_text("* bench\n")
    folder = run_folder(tmp_path / "run")
    report = json.loads((folder / "report.json").read_text())
    report["inputs"] = {"bench.sp": hashlib.sha256(b"* bench\n").hexdigest()}
    (folder / "report.json").write_text(json.dumps(report))
    cs_sizing.Report(folder, LIMITS).check_inputs(["bench.sp"])
    deck.write_text("* bench, changed\n")
    with pytest.raises(cs_sizing.StudyError, match="changed"):
        cs_sizing.Report(folder, LIMITS).check_inputs(["bench.sp"])
    with pytest.raises(cs_sizing.StudyError, match="did not read"):
        cs_sizing.Report(folder, LIMITS).check_inputs(["other.sp"])


# Netlists

def cdl_device(cell, name):
    """Width, length and fingers of one device of a CDL, read apart from the study's parser."""
    line = re.search(rf"^{name} .*$", (ROOT / "cells" / f"{cell}.cdl").read_text(), re.M)[0]
    return {key: value for key, value in re.findall(r"\b(w|l|ng)=(\S+)", line)}


@pytest.mark.parametrize("cell, rail, model, name", [
    ("kd_dyn_inv_1", "VDD", "sg13_lv_pmos", "MCS"),
    ("kd_dyp_inv_1", "VSS", "sg13_lv_nmos", "MCS"),
])
def test_cs_devices_match_the_schematic(cell, rail, model, name):
    found = cs_sizing.cs_devices(cs_sizing.devices(spicecases.extracted(cell), cell), rail, model)
    schematic = cdl_device(cell, name)
    assert sum(device.width for device in found) == pytest.approx(cs_sizing.number(schematic["w"]))
    assert all(device.length == pytest.approx(cs_sizing.number(schematic["l"])) for device in found)
    from_cdl = cs_sizing.cs_devices(cs_sizing.devices(ROOT / "cells" / f"{cell}.cdl", cell), rail, model)
    assert [device.name for device in from_cdl] == [name]


def test_netlist_without_cs_or_with_a_garbled_device_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Q VDD VSS\nX1 Q A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    found = cs_sizing.devices(path, "cell")
    with pytest.raises(cs_sizing.StudyError):
        cs_sizing.cs_devices(found, "VDD", "sg13_lv_pmos")
    for text in (".subckt cell A Q VDD VSS\nX1 Q A VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n",
                 ".subckt cell A Q VDD VSS\nX1 Q A VSS VSS sg13_lv_nmos w=1u\n.ends\n",
                 ".subckt cell A Q VDD VSS\nX1 Q A VSS VSS sg13_lv_nmos w=1x l=0.13u\n.ends\n",
                 ".subckt cell A Q VDD VSS\nX1 Q A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"):
        path.write_text(text)
        with pytest.raises(cs_sizing.StudyError):
            cs_sizing.devices(path, "cell")


def test_probes_cut_every_group():
    stage = cs_sizing.STAGES["kd_dyn_inv_1"]
    path = spicecases.extracted(stage.cell)
    cuts, node, tail = cs_sizing.probes(stage, cs_sizing.devices(path, stage.cell))
    assert (node, tail) == ("CS", "TAIL")
    text = cs_sizing.probed(path, stage.cell, cuts)
    assert len(re.findall(r"^v\w+ \S+ \S+ 0$", text, re.M)) == len(cuts)
    assert "cs_cap" in text and "q_input" in text and "clk_switch_gate" in text


# Stated loads from the benches

def load_of(cell, bench, conditions):
    stage = cs_sizing.STAGES[cell]
    return cs_sizing.stated_load(bench, spicecases.extracted(cell), stage, conditions)


def test_n_stage_load_is_the_p_input_as_drawn():
    load = load_of("kd_dyn_inv_1", ROOT / "benches" / "swing.sp", {"cextra": 0.0})
    print("\n".join(load))
    receivers = [line for line in load if line.endswith(" kd_dyp_inv_1")]
    assert len(receivers) == 1
    assert receivers[0].split()[1:4] == ["q", "q_n", "clk"]
    assert receivers[0].split()[6:8] == ["vdd", "vss"]
    wires = [line.split()[1] for line in load if line.startswith("c") and "{2f + cextra}" in line]
    assert sorted(wires) == ["q", "q_n"]
    assert ".param cextra=0" in load and ".include kd_dyp_inv_1.spice" in load
    assert not any("nload" in line for line in load)


def test_p_stage_load_is_the_nora_stand_in():
    load = load_of("kd_dyp_inv_1", ROOT / "benches" / "nora.sp", {"cextra": 0.0, "pextra": 0.0})
    placed = sorted(line.split()[1] for line in load if line.startswith("xload_"))
    assert placed == ["q", "q_n"]
    assert all(line.split()[-1] == "nload" for line in load if line.startswith("xload_"))
    assert ".param pextra=0" in load and ".subckt nload out vdd" in load


@pytest.mark.parametrize("change, message", [
    (("XINV a an clk", "XOTHER a an clk"), "no instance xinv"),
    (("kd_dyn_inv_1\n", "kd_dyn_buf_1\n"), "no instance xinv"),
    (("CW1 inv_q 0 {cextra}", "CW1 inv_q 0 {cextra}\nVQ inv_q 0 0"), "source drives"),
    (("CW1 inv_q 0 {cextra}", "CW1 inv_q vdd_other {cextra}\nVO vdd_other 0 1"), "reaches"),
    (("CW1 inv_q 0 {cextra}", "CW1 inv_q 0 {cextra + wire}"), "does not set"),
    (("CW1 inv_q 0 {cextra}", "XW1 inv_q vdd wire"), "no subcircuit wire"),
    (("CW1 inv_q 0 {cextra}", "E1 inv_q 0 a 0 1"), "not one the study can follow"),
    (("CW1 inv_q 0 {cextra}\nCW2 inv_qn 0 {cextra}", ""), "nothing loads"),
])
def test_stated_load_refuses_a_bench_it_cannot_follow(tmp_path, change, message):
    text = (CASES / "plain_load.sp").read_text()
    assert change[0] in text
    deck = tmp_path / "bench.sp"
    deck.write_text(text.replace(change[0], change[1]))
    with pytest.raises(cs_sizing.StudyError, match=message):
        load_of("kd_dyn_inv_1", deck, {"cextra": 0.0})


def test_stated_load_takes_kit_devices_and_the_bench_subcircuits(tmp_path):
    text = (CASES / "plain_load.sp").read_text()
    deck = tmp_path / "bench.sp"
    deck.write_text(text.replace("CW2 inv_qn 0 {cextra}", "XW2 inv_qn vdd vdd vdd sg13_lv_pmos w=1u l=0.13u\n"
                                 "XW3 inv_qn gate_load\n.subckt gate_load in\nCG in 0 1f\n.ends"))
    load = load_of("kd_dyn_inv_1", deck, {"cextra": 1e-15})
    assert "xload_xw2 q_n vdd vdd vdd sg13_lv_pmos w=1u l=0.13u" in load
    assert "xload_xw3 q_n gate_load" in load and ".subckt gate_load in" in load
    assert ".param cextra=1e-15" in load


def test_stated_load_of_a_missing_bench_fails(tmp_path):
    with pytest.raises(cs_sizing.StudyError, match="missing"):
        load_of("kd_dyn_inv_1", tmp_path / "none.sp", {"cextra": 0.0})


# Threshold crossing

def test_crossing_worked_example_and_without_one_crossing():
    sweep = numpy.array([0.0, 0.1, 0.2, 0.3])
    # 1e-7 A to 1e-5 A between 0.1 and 0.2 V: 1e-6 A lies half way in the logarithm, at 0.15 V
    current = numpy.array([1e-9, 1e-7, 1e-5, 1e-4])
    assert cs_sizing.crossing(sweep, current, 1e-6) == pytest.approx(0.15)
    assert cs_sizing.crossing(sweep, current[::-1], 1e-6) == pytest.approx(0.15)
    with pytest.raises(cs_sizing.StudyError):
        cs_sizing.crossing(sweep, current, 1e-3)
    with pytest.raises(cs_sizing.StudyError):
        cs_sizing.crossing(sweep, numpy.array([1e-7, 1e-5, 1e-7, 1e-9]), 1e-6)


# Measurements in ngspice

@pytest.mark.parametrize("start, end, delay", [(0.0, 0.5, 0.0), (1.2, 0.2, 0.0), (1.2, 0.2, 1e-9)])
def test_charge_method_on_a_plain_capacitor(tmp_path, start, end, delay):
    folder = spicecases.folder(tmp_path)
    value = cs_sizing.measure_capacitance(folder, TYPICAL, ["cload node vss 10f"], "node", start, end, delay)
    there, back = cs_sizing.ramp_capacitances(folder, start, end, delay)
    print(f"10 fF read as {value * 1e15:.4f} fF from {start} V to {end} V after {delay * 1e9:g} ns, "
          f"{there * 1e15:.4f} fF there and {back * 1e15:.4f} fF back")
    assert value == pytest.approx(10e-15, rel=0.002)
    assert there == pytest.approx(10e-15, rel=0.002) and back == pytest.approx(10e-15, rel=0.002)


def test_output_capacitance_grows_by_the_bench_capacitor(tmp_path):
    folder = spicecases.folder(tmp_path)
    stage = cs_sizing.STAGES["kd_dyn_inv_1"]
    shutil.copy(spicecases.extracted(stage.cell), folder)

    # The same cell under 1 fF and 11 fF of plain load; the N low level of 0.2 V is the ramp's end
    found = []
    for extra in (1e-15, 11e-15):
        load = load_of(stage.cell, CASES / "plain_load.sp", {"cextra": extra})
        found.append(cs_sizing.output_capacitance(folder, TYPICAL, stage, load, TYPICAL.vdd, 0.2))
    print(f"C_out {found[0][0] * 1e15:.3f} fF and {found[1][0] * 1e15:.3f} fF, "
          f"over the fall {found[0][1] * 1e15:.3f} fF and {found[1][1] * 1e15:.3f} fF")
    assert found[1][0] - found[0][0] == pytest.approx(10e-15, rel=0.005)
    assert found[1][1] - found[0][1] == pytest.approx(10e-15, rel=0.005)


def test_cs_effective_against_small_signal_capacitance(tmp_path):
    folder = spicecases.folder(tmp_path)
    cell = "kd_dyn_inv_1"

    # Measure the extracted C_S by charge over 0 to 0.2 V, as the study does
    found = cs_sizing.cs_devices(cs_sizing.devices(spicecases.extracted(cell), cell), "VDD", "sg13_lv_pmos")
    body = [cs_sizing.instance(device, {"CS": "node", "VDD": "vdd"}) for device in found]
    charge = cs_sizing.measure_capacitance(folder, TYPICAL, body, "node", 0.0, 0.2)

    # Integrate the small-signal capacitance of the schematic's C_S at 11 points over the same range.
    # The single four-finger device reads about 2 % below the four extracted ones.
    size = cdl_device(cell, "MCS")
    (folder / "device.spice").write_text(
        f"xcs vdd node vdd vdd sg13_lv_pmos w={size['w']} l={size['l']} ng={size['ng']} pre_layout=0\n")
    shutil.copy(CASES / "cs_ac.sp", folder / "cs_ac.sp")
    printed = spice.run((folder / "cs_ac.sp").read_text(), folder)
    points = numpy.array([[float(word) for word in found.split()]
                          for found in re.findall(r"^point = (.*)$", printed, re.M)])
    assert len(points) == 11
    small_signal = numpy.trapezoid(points[:, 1], points[:, 0]) / 0.2
    print(f"C_S over 0 to 0.2 V: {charge * 1e15:.3f} fF by charge, {small_signal * 1e15:.3f} fF small-signal")
    assert charge == pytest.approx(small_signal, rel=0.03)
