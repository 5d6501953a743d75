# Review cases: each run against a hand calculation or an expected sense

import re
import shutil
import subprocess
from pathlib import Path

import pytest

import spicecases

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "review"


def test_static_output_charge_against_cv(tmp_path):
    folder = spicecases.folder(tmp_path)
    deck = folder / "case.sp"
    shutil.copy(CASES / "static_output_charge.sp", deck)
    values = spicecases.ngspice(deck, folder)

    # The rising cycle draws at least C V and less than twice that; holding draws almost nothing
    c_v = 10e-15 * 1.2
    assert c_v <= -values["q_rise"] < 2 * c_v
    assert abs(values["q_hold"]) < 0.01 * c_v


def test_pstage_cold_is_weaker(tmp_path):
    netlist = spicecases.extracted("kd_dyn_inv_1")
    folder = spicecases.folder(tmp_path)
    text = (CASES / "pstage_cold.sp").read_text()
    text = text.replace("../../../build/extracted/", f"{netlist.parent}/")
    differences = {}
    for temp in (125, -40):
        deck = folder / f"case_{temp}.sp"
        deck.write_text(re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M))
        values = spicecases.ngspice(deck, folder)
        differences[temp] = min(values["p_diff4"], values["p_diff5"])

    # Both flips evaluate the right way, and cold leaves the smaller difference
    assert differences[125] > 0 and differences[-40] > 0
    assert differences[-40] < differences[125]


def sta_slacks(script):
    """Slacks that OpenSTA reports for a hold case, the arrival time at u1/A and the library hold times."""
    result = subprocess.run(["sta", "-no_init", "-exit", script], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    print(result.stdout[-1500:])
    assert result.returncode == 0
    slacks = [float(value) for value in re.findall(r"^\s*(-?\d+\.\d+)\s+slack", result.stdout, re.M)]
    holds = [float(value) for value in re.findall(r"^\s*(-?\d+\.\d+)\s+\S+\s+library hold time", result.stdout, re.M)]
    arrival = re.search(r"^\s+\S+\s+(\d+\.\d+)\s+v u1/A", result.stdout, re.M)
    assert arrival and holds
    return slacks, float(arrival[1]), holds[0]


def test_hold_falling_slack_by_hand():
    slacks, arrival, hold = sta_slacks("tests/cases/review/hold_falling.tcl")
    assert len(slacks) == 2

    # Hold is taken at the falling edge 1 ns before the launch: slack = arrival - (1.00 + hold)
    assert slacks[0] == pytest.approx(arrival - (1.00 + hold), abs=0.016)
    assert slacks[0] > 0 and slacks[1] > 0


def test_hold_multicycle_flags_the_flop():
    slacks, arrival, hold = sta_slacks("tests/cases/review/hold_multicycle.tcl")
    assert len(slacks) == 1

    # Hold is taken at the falling edge after the launch: slack = arrival - (3.00 + hold)
    assert slacks[0] == pytest.approx(arrival - (3.00 + hold), abs=0.016)
    assert slacks[0] < 0


def test_hold_multicycle_keeps_the_latch_case():
    slacks, arrival, hold = sta_slacks("tests/cases/review/hold_latch.tcl")
    assert len(slacks) == 1

    # The latch opens on the falling edge at 1 ns, which is also the edge of the check
    assert slacks[0] == pytest.approx(arrival - (1.00 + hold), abs=0.016)
    assert slacks[0] > 0
