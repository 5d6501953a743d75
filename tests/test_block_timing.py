# Timing of the routed block: the corner's files, the report reader and one run

from pathlib import Path

import pytest

from keldyn import block_timing
from keldyn.characterize import spice
from keldyn.studies import kit_cold_derate

ROOT = Path(__file__).resolve().parents[1]

LATCH_PATH = """\
Startpoint: u_lat7 (negative level-sensitive latch clocked by clk)
Endpoint: u_ninv (falling edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

    Delay      Time   Description
-------------------------------------------------------------
   1.0000    1.0000   clock clk (fall edge)
   0.0000    1.0000   clock source latency
   0.0000    1.0000 v clk (in)
   0.1000    1.1000 v clkbuf_regs_0_clk/X (sg13g2_buf_4)
   0.2000    1.3000 v u_lat7/GATE_N (sg13g2_dllr_1)
   0.2500    1.5500 v u_lat7/Q (sg13g2_dllr_1)
   0.0001    1.5501 v u_ninv/A (kd_dyn_inv_1)
             1.5501   data arrival time

   1.0000    1.0000   clock clk (fall edge)
   0.0000    1.0000   clock source latency
   0.0000    1.0000 v clk (in)
   0.2300    1.2300 v u_ninv/CLK (kd_dyn_inv_1)
   0.0500    1.2800   clock uncertainty
   0.0300    1.3100   library hold time
             1.3100   data required time
-------------------------------------------------------------
             1.3100   data required time
            -1.5501   data arrival time
-------------------------------------------------------------
             0.2401   slack (MET)
"""

OUTPUT_PATH = """\
Startpoint: clk (clock source 'clk')
Endpoint: lane_q (output port clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.0000    0.0000   clock source latency
   0.0000    0.0000 ^ clk (in)
   0.2000    0.2000 ^ clkbuf_0_clk/X (sg13g2_buf_8)
   0.2500    0.4500 v u_nmux0/Q (kd_dyn_mux2_1)
   0.7000    1.1500 ^ u_pmux/Q (kd_dyp_mux2_1)
   0.9000    2.0500 ^ lane_q (out)
             2.0500   data arrival time

   2.0000    2.0000   clock clk (rise edge)
   0.0000    2.0000   clock network delay (propagated)
  -0.0500    1.9500   clock uncertainty
  -0.2000    1.7500   output external delay
             1.7500   data required time
-------------------------------------------------------------
             1.7500   data required time
            -2.0500   data arrival time
-------------------------------------------------------------
            -0.3000   slack (VIOLATED)
"""

RULES = """\
max slew

Pin u_pmux/Q ^
max slew    0.0600
slew        0.4848
------------------
Slack      -0.4248 (VIOLATED)

max capacitance

Pin u_pinv0/Q_N ^
max capacitance    0.0080
capacitance        0.0115
-------------------------
Slack             -0.0035 (VIOLATED)
"""


def report(latch=LATCH_PATH, rules=RULES):
    """A hand-written sta report with every section."""
    return "\n".join([
        "derate sg13g2_buf_1 early 0.9730 late 1.1891 setup  hold ",
        "== setup", OUTPUT_PATH, "== hold", latch, "== internal setup", latch.replace("Path Type: min", "Path Type: max"),
        "== internal hold", latch, "== latch hold", latch, "== outputs lane_q", OUTPUT_PATH, OUTPUT_PATH.replace("max", "min"),
        "== endpoints", "== rules", rules, "== end", ""])


# Reading the report

def test_one_slack_line_by_hand():
    assert block_timing.slack("             0.2401   slack (MET)") == pytest.approx(0.2401)
    assert block_timing.slack("            -0.3000   slack (VIOLATED)") == pytest.approx(-0.3)
    assert block_timing.slack("             1.3100   data required time") is None
    assert block_timing.slack("Slack      -0.4248 (VIOLATED)") is None


def test_paths_of_a_hand_written_report():
    found = block_timing.paths(LATCH_PATH.splitlines(), "case")
    assert len(found) == 1
    path = found[0]
    print(path)
    assert path["slack"] == pytest.approx(0.2401)
    assert path["type"] == "min"
    assert path["start"].startswith("u_lat7 ") and path["end"].startswith("u_ninv ")
    assert path["edges"] == [{"clock": "clk", "edge": "fall", "time": 1.0}] * 2
    assert path["totals"] == {"required": 1.31, "arrival": 1.5501}
    assert path["pins"][-1] == {"time": 1.5501, "edge": "v", "pin": "u_ninv/A", "cell": "kd_dyn_inv_1"}

    # The slack is the required time less the arrival, as the report says
    assert path["slack"] == pytest.approx(path["totals"]["arrival"] - path["totals"]["required"])


def test_output_is_also_read_at_the_pin_that_drives_it():
    path = block_timing.paths(OUTPUT_PATH.splitlines(), "case")[0]
    at_pin = block_timing.output_at_pin(path)
    # 1.75 ns required less the P output's 1.15 ns, where the port's 2.05 ns fails
    assert at_pin == {"pin": "u_pmux/Q", "slack": pytest.approx(0.60)}
    assert path["slack"] == pytest.approx(-0.30)


def test_summary_of_a_hand_written_report():
    figures = block_timing.summary(report(), 2.0, "case")
    assert figures["setup"]["slack"] == pytest.approx(-0.30)
    assert figures["hold"]["slack"] == pytest.approx(0.2401)
    assert figures["latch_lands"] and figures["latch_edges"] == [("fall", 1.0), ("fall", 1.0)]
    assert figures["outputs"]["lane_q"]["max"]["pin"]["slack"] == pytest.approx(0.60)
    assert figures["rules"] == {"max slew": [{"pin": "u_pmux/Q", "limit": 0.06, "value": 0.4848}],
                                "max capacitance": [{"pin": "u_pinv0/Q_N", "limit": 0.008, "value": 0.0115}]}
    failed = block_timing.failures(figures)
    print(failed)
    # The port's -0.30 ns of setup is OpenSTA's edge moved to the port's thresholds; at u_pmux/Q the
    # output has +0.60 ns (1.75 - 1.15) and passes. The case's min path is the max path relabelled, so
    # its hold at u_pmux/Q is 1.15 - 1.75 = -0.60 ns and fails, beside the two design rules
    assert failed[0] == ("output_hold", "output lane_q hold -0.600 ns at u_pmux/Q")
    assert [item for item, _ in failed] == ["output_hold", "max_slew", "max_capacitance"]
    figures["outputs"]["lane_q"]["max"]["pin"]["slack"] = -0.01
    assert ("output_setup", "output lane_q setup -0.010 ns at u_pmux/Q") in block_timing.failures(figures)
    figures["internal_hold"]["slack"] = -0.001
    assert "hold" in [item for item, _ in block_timing.failures(figures)]

    # A latch path checked at the next falling edge, as a multicycle on every path would put it, is flagged
    moved = LATCH_PATH.replace("   1.0000    1.0000   clock clk (fall edge)\n   0.0000    1.0000   clock source "
                               "latency\n   0.0000    1.0000 v clk (in)\n   0.2300",
                               "   3.0000    3.0000   clock clk (fall edge)\n   0.0000    3.0000   clock source "
                               "latency\n   0.0000    3.0000 v clk (in)\n   0.2300")
    figures = block_timing.summary(report(latch=moved), 2.0, "case")
    assert figures["latch_edges"] == [("fall", 1.0), ("fall", 3.0)]
    assert not figures["latch_lands"]
    assert ("latch_edge", "the latch-fed hold check is not at the falling edge that opens the latch") in \
        block_timing.failures(figures)


@pytest.mark.parametrize("text, match", [
    ("", "no setup, hold"),
    (report().split("== endpoints")[0], "no endpoints, rules, end"),
    (report().replace("             0.2401   slack (MET)\n", ""), "no slack line"),
    (report().replace("Path Type: min\n", ""), "lacks its endpoint, type or times"),
    (report().replace("data required time", "data wanted time"), "lacks its endpoint, type or times"),
    (report().replace(LATCH_PATH, "no paths here\n"), "no path with a slack"),
])
def test_garbled_or_missing_report_fails(text, match):
    with pytest.raises(block_timing.BlockTimingError, match=match):
        block_timing.summary(text, 2.0, "case")


# The corner's files

def test_missing_corner_liberty_fails(tmp_path):
    present = tmp_path / "keldyn_typ.lib"
    present.write_text("library (x) { }\n")
    files, kit = block_timing.libraries("typ_1p20V_25C", [present])
    assert kit == "typ_1p20V_25C" and files[1:] == [present]
    with pytest.raises(block_timing.BlockTimingError, match="no Liberty for corner typ_1p20V_25C"):
        block_timing.libraries("typ_1p20V_25C", [present, tmp_path / "keldyn_p_typ.lib"])
    with pytest.raises(block_timing.BlockTimingError, match="no kit Liberty at slow_1p08V_0C"):
        block_timing.libraries("slow_1p08V_0C", [present])

    # The cold corner takes the kit's hot tables, which the derate carries
    files, kit = block_timing.libraries(kit_cold_derate.COLD, [present])
    assert kit == kit_cold_derate.HOT
    assert files[0] == spice.kit() / kit_cold_derate.LIBERTY / f"sg13g2_stdcell_{kit_cold_derate.HOT}.lib"


def test_missing_kit_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(block_timing.BlockTimingError, match="no kit Liberty at typ_1p20V_25C"):
        block_timing.libraries("typ_1p20V_25C", [])


def test_every_kit_cell_needs_a_derate(tmp_path):
    found = block_timing.derates(["sg13g2_buf_1", "sg13g2_dllr_1"], ROOT / kit_cold_derate.STUDY)
    assert set(found) == {"sg13g2_buf_1", "sg13g2_dllr_1"}
    with pytest.raises(block_timing.BlockTimingError, match="no derate for sg13g2_inv_1"):
        block_timing.derates(["sg13g2_buf_1", "sg13g2_inv_1"], ROOT / kit_cold_derate.STUDY)
    with pytest.raises(kit_cold_derate.StudyError, match="no kit cold-derate study"):
        block_timing.derates(["sg13g2_buf_1"], tmp_path / "none.csv")


def test_caller_sets_every_derate():
    text = block_timing.caller("slow_1p08V_m40C", [Path("a.lib"), Path("b.lib")], "results",
                               {"sg13g2_buf_1": {"early": 0.973, "late": 1.1891},
                                "sg13g2_dllr_1": {"early": 0.98, "late": 1.12, "setup": 0.9765, "hold": 0.974}})
    print(text)
    assert "set derates {{sg13g2_buf_1 0.9730 1.1891 {} {}} {sg13g2_dllr_1 0.9800 1.1200 0.9765 0.9740}}" in text
    assert "set libraries {a.lib b.lib}" in text
    assert text.rstrip().endswith("source block/timing.tcl")


# One run on the routed block

def test_typical_corner_of_the_routed_block(tmp_path, monkeypatch):
    results = ROOT / block_timing.RESULTS
    assert (results / "6_final.v").exists(), "run make block first"
    monkeypatch.chdir(ROOT)
    code = block_timing.main(["--corners", "typ_1p20V_25C", "--work", str(tmp_path)])
    text = (tmp_path / "report.txt").read_text()
    print(text)
    assert code in (0, 1)
    assert "launch and check at fall 1 ns, fall 1 ns" in text
    assert "NOT the falling edge" not in text
