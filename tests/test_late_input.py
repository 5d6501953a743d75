# Late input on the extracted kd_dyn_inv_1

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "late_input.sp"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
LOW = 0.40
HIGH = VDD - 0.05
FIGURES = ("q_steady", "qn_steady", "q_late", "qn_late")


def spice_folder(folder):
    """A run folder whose .spiceinit is the kit's, held to one thread."""
    kit_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + kit_init.read_text())
    return folder


def ngspice(deck, folder):
    """Run a deck in batch mode and return its `name = value` lines; a failed run fails the test."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=300)
    print(result.stdout[-400:])
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{result.stderr[-2000:]}"
    return dict((name, float(value)) for name, value in
                re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))


def test_late_input_discharges_both_outputs(tmp_path):
    # Extract the cell
    print("extracting kd_dyn_inv_1")
    subprocess.run(["signoff", "extract", "signoff/keldyn.toml", "kd_dyn_inv_1"], cwd=ROOT, check=True,
                   timeout=300)

    # Point the deck at the extracted netlist and run it
    folder = spice_folder(tmp_path)
    deck = folder / "late_input.sp"
    text = DECK.read_text()
    assert "../../build/extracted/" in text
    deck.write_text(text.replace("../../build/extracted/", f"{EXTRACTED}/"))
    print(f"running {DECK.name} in {folder}")
    values = ngspice(deck, folder)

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
