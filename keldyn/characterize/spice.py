# ngspice runs of the characteriser

import os
import re
import subprocess
from pathlib import Path

import numpy

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"


class SpiceError(RuntimeError):
    pass


def prepare(folder):
    """A run folder with one ngspice thread and the kit's OSDI models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit_init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + kit_init)
    return folder


def header(corner, temp):
    """Model and condition lines for a corner at one temperature."""
    return "\n".join([
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {temp}",
        f".param vdd={corner.vdd}",
        ".option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17",
    ])


def run(deck, folder, timeout=600):
    """Run a deck in its folder and return what it printed."""
    folder = Path(folder)
    path = folder / "deck.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{path}: ngspice ran past {timeout} s") from error
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*(Error|error)\b", result.stdout + result.stderr, re.M):
        raise SpiceError(f"{path}: ngspice failed, see {folder / 'deck.log'}")
    return result.stdout


def read_table(path, names):
    """Columns of a wrdata file as arrays, time first."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: no output written")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable output") from error
    # One time column (wr_singlescale), then the vectors
    if data.shape[1] != 1 + len(names) or data.shape[0] < 10:
        raise SpiceError(f"{path}: expected {len(names)} vectors, got {data.shape[1] - 1}")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    return columns


def printed(text):
    """Figures that a deck printed as name = number."""
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            values[name] = float(value)
        except ValueError as error:
            raise SpiceError(f"unreadable figure {name} = {value}") from error
    return values
