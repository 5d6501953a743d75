# Direct N-then-N cascade of the extracted kd_dyn_inv_1

from pathlib import Path

import pytest

import spicecases

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "direct_nn.sp"
LOW = 0.40
FIGURES = ("q1", "q1n", "q2", "q2n")

# Lines of the typical deck that the slow corner swaps
CORNERS = {
    "typ_1p20V_25C": (1.2, {}),
    "slow_1p08V_125C": (1.08, {
        ".lib cornerMOSlv.lib mos_tt": ".lib cornerMOSlv.lib mos_ss",
        ".param vsup=1.2 tper=2n tedge=20p": ".param vsup=1.08 tper=4n tedge=20p",
        ".temp 25": ".temp 125",
    }),
}

# A held N output may sag 0.05 V from leakage and coupling (the N high limit). A sag of twice
# that is taken as the wrong branch of the second stage conducting: both of its inputs start
# at VDD, so it discharges the output that must hold until the first stage's output has fallen.
ERROR_SAG = 2 * 0.05


@pytest.mark.parametrize("corner", CORNERS)
def test_direct_cascade_discharges_the_held_output(corner, tmp_path):
    vdd, swaps = CORNERS[corner]

    # Point the deck at the extracted netlist and set the corner
    netlist = spicecases.extracted("kd_dyn_inv_1")
    folder = spicecases.folder(tmp_path)
    text = DECK.read_text()
    assert "../../build/extracted/" in text
    text = text.replace("../../build/extracted/", f"{netlist.parent}/")
    for old, new in swaps.items():
        assert text.count(old) == 1, f"{old!r} is not in {DECK.name} exactly once"
        text = text.replace(old, new)
    deck = folder / "direct_nn.sp"
    deck.write_text(text)
    print(f"running {DECK.name} at {corner} in {folder}")
    values = spicecases.ngspice(deck, folder)

    # Report the figures at the end of each evaluation
    names = [f"{name}_{data}" for data in ("a1", "a0") for name in FIGURES]
    missing = [name for name in names if name not in values]
    assert not missing, f"no figure for {', '.join(missing)}"
    for name in names:
        print(f"{corner} {name:7s} {values[name]:.3f} V")

    # Check that the first stage evaluates: Q1 falls for A = 1, Q1_N for A = 0
    assert values["q1_a1"] < LOW
    assert values["q1n_a0"] < LOW

    # Check that the second stage discharges the right output and loses the held one as well
    assert values["q2n_a1"] < LOW
    assert values["q2_a0"] < LOW
    assert values["q2_a1"] < vdd - ERROR_SAG
    assert values["q2n_a0"] < vdd - ERROR_SAG
