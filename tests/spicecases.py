# Running the project's own ngspice cases from tests

import os
import re
import subprocess
from pathlib import Path

from keldyn.characterize import spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"


def folder(path):
    """A run folder whose .spiceinit is the kit's, held to one thread."""
    return spice.prepare(path)


def extracted(cell):
    """The netlist that signoff extract wrote for a cell, which make builds before the tests."""
    path = EXTRACTED / f"{cell}.spice"
    assert path.exists(), f"{path} is missing; run make first"
    return path


def ngspice(deck, run_folder):
    """Run a deck in batch mode and return its `name = value` lines; a failed run fails the test."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=run_folder, env=env, capture_output=True,
                            text=True, timeout=300)
    print(result.stdout[-400:])
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{result.stderr[-2000:]}"
    assert not re.search(r"^\s*Error\b", result.stdout + result.stderr, re.M), "ngspice reported an error"
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M)}
