# An N-to-P path across the two libraries, timed by OpenSTA against ngspice

import re
import shutil
import subprocess
from pathlib import Path

import pytest

import spicecases

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cross_library"
N_LIBRARY = ROOT / "lib" / "keldyn_typ_1p20V_25C.lib"
P_LIBRARY = ROOT / "lib" / "keldyn_p_typ_1p20V_25C.lib"
CELLS = ("kd_dyn_inv_1", "kd_dyp_inv_1")

# OpenSTA's path delay may differ from ngspice's by this share at most
AGREEMENT = 0.10


class CaseError(RuntimeError):
    pass


def threshold(library, name):
    """One threshold of a library's header as a share of VDD."""
    path = Path(library)
    if not path.is_file():
        raise CaseError(f"{path} is missing")
    match = re.search(rf"^\s*{name}\s*:\s*(\S+)\s*;", path.read_text(), re.M)
    if not match:
        raise CaseError(f"{path} has no {name}")
    return float(match[1]) / 100


def sta_path(folder, n_library, p_library):
    """Arrival times in seconds at n1/Q (falling) and p1/Q (rising), as OpenSTA reports them."""
    script = Path(folder) / "run.tcl"
    script.write_text(f"set n_lib {n_library}\nset p_lib {p_library}\nsource {CASES / 'path.tcl'}\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    text = result.stdout + result.stderr
    print(text[-4000:])
    if result.returncode != 0 or re.search(r"(?im)^\s*\[?(warning|error)", text):
        raise CaseError("OpenSTA failed or complained")

    # Read the time column of the two pins; each line ends in a direction mark and the pin
    arrivals = {}
    for pin, mark in (("n1/Q", "v"), ("p1/Q", "^")):
        found = re.search(rf"^\s*(?:\S+\s+)*?(-?\d+\.\d+)\s+{re.escape(mark)}\s+{re.escape(pin)}\s", text, re.M)
        if not found:
            raise CaseError(f"OpenSTA reported no {'falling' if mark == 'v' else 'rising'} {pin}")
        arrivals[pin] = float(found[1]) * 1e-9
    return arrivals["n1/Q"], arrivals["p1/Q"]


def spice_path(folder, netlists, p_output):
    """The same path in ngspice on the extracted netlists; p_output is the P library's output threshold."""
    folder = spicecases.folder(folder)
    for cell in CELLS:
        source = Path(netlists) / f"{cell}.spice"
        if not source.is_file():
            raise CaseError(f"{source} is missing")
        shutil.copy(source, folder)
    deck = folder / "path.sp"
    text, count = re.subn(r"\bp_out=\S+", f"p_out={p_output:g}", (CASES / "path.sp").read_text())
    assert count == 1
    deck.write_text(text)
    try:
        values = spicecases.ngspice(deck, folder)
    except AssertionError as error:
        raise CaseError(f"ngspice failed: {error}") from error
    if not {"n_delay", "p_delay", "path_delay"} <= set(values):
        raise CaseError("ngspice measured no path delay")
    return values


def test_path_delay_agrees_with_ngspice(tmp_path):
    # The P arc starts where the N arrival is taken, and OpenSTA would move it otherwise
    assert threshold(P_LIBRARY, "input_threshold_pct_fall") == threshold(N_LIBRARY, "output_threshold_pct_fall")

    n_arrival, p_arrival = sta_path(tmp_path, N_LIBRARY, P_LIBRARY)
    values = spice_path(tmp_path / "spice", spicecases.EXTRACTED, threshold(P_LIBRARY, "output_threshold_pct_rise"))
    print(f"OpenSTA: n1/Q falls at {n_arrival * 1e12:.1f} ps, p1/Q rises at {p_arrival * 1e12:.1f} ps; "
          f"ngspice: {values['n_delay'] * 1e12:.1f} ps and {values['path_delay'] * 1e12:.1f} ps; "
          f"P output at the end of evaluation {values['pq_end']:.3f} V against {values['pqn_end']:.3f} V")
    assert values["pq_end"] - values["pqn_end"] >= 0.20
    assert p_arrival == pytest.approx(values["path_delay"], rel=AGREEMENT)


def garble(source, folder):
    """A copy of a library or netlist with one number made unreadable."""
    text = Path(source).read_text()
    copy = Path(folder) / Path(source).name
    copy.write_text(re.sub(r"(\d)\.(\d)", r"\1.x\2", text, count=40))
    return copy


def test_missing_library_fails(tmp_path):
    with pytest.raises(CaseError):
        sta_path(tmp_path, N_LIBRARY, tmp_path / "absent.lib")


def test_garbled_library_fails(tmp_path):
    with pytest.raises(CaseError):
        sta_path(tmp_path, N_LIBRARY, garble(P_LIBRARY, tmp_path))


def test_library_without_the_arc_fails(tmp_path):
    # The P library with the data arcs' related pin renamed, so that no path runs through n1/Q
    text = P_LIBRARY.read_text().replace('related_pin : "A";', 'related_pin : "CLK";')
    stripped = tmp_path / P_LIBRARY.name
    stripped.write_text(text)
    with pytest.raises(CaseError):
        sta_path(tmp_path, N_LIBRARY, stripped)


def test_missing_netlist_fails(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(spicecases.extracted("kd_dyn_inv_1"), netlists)
    with pytest.raises(CaseError):
        spice_path(tmp_path / "spice", netlists, 0.06)


def test_garbled_netlist_fails(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(spicecases.extracted("kd_dyn_inv_1"), netlists)
    (netlists / "kd_dyp_inv_1.spice").write_text(".subckt kd_dyp_inv_1 A A_N CLK Q\nX1 A Q nothing_here\n.ends\n")
    with pytest.raises(CaseError):
        spice_path(tmp_path / "spice", netlists, 0.06)
