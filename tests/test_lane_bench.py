# The lane bench's judging and fmax search, run on behavioural stand-ins of the multiplexers

import math
import os
from pathlib import Path

import pytest

import spicecases

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "lane.sp"
CELLS = ROOT / "tests" / "cases" / "lane" / "fake_cells.sp"
VDD = 1.2

# A lane whose P difference sets fmax: the N outputs fall with 60 ps and the P outputs rise with
# 120 ps, while both recover in 10 ps
BASE = {"vdd": VDD, "tclk": 2e-9, "nlow": 0.40, "cextra": 0, "search": 1,
        "vlow_a": 0.2, "vlow_b": 0.2, "vhigh_a": 0.3, "vhigh_b": 0.3,
        "n_fall": 60, "n_rise": 10, "p_rise": 120, "p_fall": 10}


def run(tmp_path, **changes):
    """Run the lane bench on the stand-ins with the given parameters; returns its figures."""
    params = dict(BASE, **changes)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder = spicecases.folder(tmp_path)
    bench = BENCH.read_text()
    assert bench.count("$ROOT/") == 1
    title, body = bench.split("\n", 1)
    lines = [title, f".lib {kit / 'cornerMOSlv.lib'} mos_tt", ".temp 25"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [f".include {CELLS}", body.replace("$ROOT/", f"{ROOT}/")]
    deck = folder / "lane.sp"
    deck.write_text("\n".join(lines))
    print(f"running the lane bench on stand-ins in {folder}")
    return spicecases.ngspice(deck, folder)


def half_period(params):
    """Half period at which the P difference just reaches 0.20 V, from the RC stand-ins.

    The P target switches when the N output crosses VDD/2 and the sample is 10 ps before CLK falls,
    while CLK's 20 ps edge crosses VDD/2 10 ps after it starts.
    """
    tau_n = params["n_fall"] * 1e-12
    tau_p = params["p_rise"] * 1e-12
    vlow = max(params["vlow_a"], params["vlow_b"])
    vhigh = min(params["vhigh_a"], params["vhigh_b"])
    n_cross = tau_n * math.log((VDD - vlow) / (VDD / 2 - vlow))
    p_rise = tau_p * math.log(vhigh / (vhigh - 0.20))
    return 20e-12 + n_cross + p_rise


def test_fmax_against_the_rc_calculation(tmp_path):
    values = run(tmp_path)
    expected = 1 / (2 * half_period(BASE)) / 1e6
    print(f"fmax {values['fmax_mhz']:.1f} MHz against {expected:.1f} MHz worked from the RC stand-ins")

    # Eight halvings of 200 MHz to 3.2 GHz leave 11.7 MHz, and the search keeps the lower end. The
    # stand-ins' 10 mV steps and the latch input's gate add about 2 ps to the half period, which
    # 3 % allows for
    assert 0.97 * expected - 12 <= values["fmax_mhz"] <= expected + 1


def test_fmax_falls_with_a_slower_p_stage(tmp_path):
    values = run(tmp_path, p_rise=240)
    expected = 1 / (2 * half_period(dict(BASE, p_rise=240))) / 1e6
    print(f"fmax {values['fmax_mhz']:.1f} MHz against {expected:.1f} MHz")
    assert 0.97 * expected - 12 <= values["fmax_mhz"] <= expected + 1


def test_no_passing_trial_reports_zero(tmp_path):
    # A P stage that never reaches 0.20 V passes no trial
    values = run(tmp_path, vhigh_a=0.15, vhigh_b=0.15)
    assert values["fmax_mhz"] == 0
    assert values["lane_p_diff"] < 0.20


@pytest.mark.parametrize("weak", ["a", "b"])
def test_worst_cycle_is_kept(tmp_path, weak):
    # One select value gives the smaller P difference and the higher N low level, in either order
    strong = "b" if weak == "a" else "a"
    values = run(tmp_path, search=0, **{f"vhigh_{weak}": 0.25, f"vhigh_{strong}": 0.35,
                                        f"vlow_{weak}": 0.33, f"vlow_{strong}": 0.22})
    print(f"weak path {weak}: p_diff {values['lane_p_diff']:.4f} V, n_low {values['lane_n_low']:.4f} V")
    assert values["lane_p_diff"] == pytest.approx(0.25, abs=0.002)
    assert values["lane_n_low"] == pytest.approx(0.33, abs=0.002)
    assert values["lane_correct"] == 1
    assert "fmax_mhz" not in values


def test_window_against_the_rc_calculation(tmp_path):
    # After CLK falls the P output decays from 0.3 V with 40 ps, so it keeps 0.10 V for 40 ln 3 ps
    values = run(tmp_path, search=0, p_fall=40)
    expected = 40 * math.log(0.3 / 0.1)
    print(f"window {values['lane_window_ps']:.1f} ps against {expected:.1f} ps")
    assert values["lane_window_ps"] == pytest.approx(expected, abs=1.0)


def test_wrong_sense_is_caught(tmp_path):
    # Swapping the P stand-in's outputs makes every cycle wrong
    values = run(tmp_path, search=0, vhigh_a=-0.3, vhigh_b=-0.3)
    assert values["lane_correct"] == 0


def test_missing_cell_fails(tmp_path):
    # Without the stand-ins the deck names cells that do not exist, and the run must fail
    global CELLS
    saved = CELLS
    CELLS = tmp_path / "missing.sp"
    CELLS.write_text("* no cells\n")
    try:
        with pytest.raises(AssertionError):
            run(tmp_path / "run", search=0)
    finally:
        CELLS = saved
