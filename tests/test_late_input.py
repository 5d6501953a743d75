# Late input on the extracted kd_dyn_inv_1

from pathlib import Path

import spicecases

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "late_input.sp"
VDD = 1.2
LOW = 0.40
HIGH = VDD - 0.05
FIGURES = ("q_steady", "qn_steady", "q_late", "qn_late")


def test_late_input_discharges_both_outputs(tmp_path):
    # Point the deck at the extracted netlist and run it
    netlist = spicecases.extracted("kd_dyn_inv_1")
    folder = spicecases.folder(tmp_path)
    deck = folder / "late_input.sp"
    text = DECK.read_text()
    assert "../../build/extracted/" in text
    deck.write_text(text.replace("../../build/extracted/", f"{netlist.parent}/"))
    print(f"running {DECK.name} in {folder}")
    values = spicecases.ngspice(deck, folder)

    # Report the figures
    missing = [name for name in FIGURES if name not in values]
    assert not missing, f"no figure for {', '.join(missing)}"
    for name in FIGURES:
        print(f"{name:10s} {values[name]:.3f} V")

    # Check that steady A = 1 discharges Q only
    assert values["q_steady"] < LOW
    assert values["qn_steady"] > HIGH

    # Check that the swap leaves both outputs low
    assert values["q_late"] < LOW
    assert values["qn_late"] < LOW
