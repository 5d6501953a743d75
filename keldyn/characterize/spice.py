# ngspice runs of the characteriser

import os
import re
import subprocess
from pathlib import Path

import numpy


class SpiceError(RuntimeError):
    pass


# Transients that this process's ngspice runs have simulated
transients = 0


def kit():
    """The kit's folder under $PDK_ROOT."""
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def prepare(folder):
    """A run folder with one ngspice thread and the kit's OSDI models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit_init = (kit() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\n" + kit_init)
    return folder


def header(corner, temp, reltol=1e-4):
    """Model and condition lines for a corner at one temperature."""
    return "\n".join([
        f".lib {kit() / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {temp}",
        f".param vdd={corner.vdd}",
        f".option method=gear reltol={reltol:g} abstol=1e-12 chgtol=1e-16",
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
    global transients
    transients += result.stdout.count("No. of Data Rows")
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


def bench(title, corner, temp, cell, nodes, reltol=1e-4):
    """Opening lines of a deck: title, models, the cell's netlist, the cell and its supplies."""
    return [
        f"* {title}",
        header(corner, temp, reltol),
        f".include {cell}.spice",
        f"xdut {' '.join(nodes)} {cell}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
    ]


def record(tran, file, vectors, currents=()):
    """Control lines of one transient that writes vectors to a file.

    currents holds (vector, source) pairs, each vector being the current that its source delivers.
    """
    lines = [tran] + [f"let {name} = -i({source})" for name, source in currents]
    return lines + [f"wrdata {file} {' '.join(vectors)}", "destroy all"]


def bisection(variable, failing, working, trial, steps):
    """Control lines that try both ends of a window and then halve it steps times.

    trial() gives the lines of one run at the value in the vector variable, which leave 1 or 0 in
    the shell variable works. The vectors live in the const plot, since each run is destroyed.
    """
    lines = [f"let failing = {failing:.6g}", f"let working = {working:.6g}"]
    lines += [f"let {variable} = failing"] + trial() + ["set end_failing = $works"]
    lines += [f"let {variable} = working"] + trial() + ["set end_working = $works"]
    lines += ["echo ends = $end_failing $end_working"]
    lines += [f"repeat {steps}", f"let {variable} = (failing + working) / 2"] + trial()
    lines += ["if $works", f"let working = {variable}", "else", f"let failing = {variable}", "end", "end"]
    return lines + ["echo result = $&working"]


def bisected(text, folder, names=("result",)):
    """Figures of a bisection run, after checking that it printed both ends and a result."""
    values = printed(text)
    ends = [line.split("=", 1)[1].split() for line in text.splitlines() if line.startswith("ends =")]
    if not set(names) <= set(values) or len(ends) != 1 or len(ends[0]) != 2:
        raise SpiceError(f"{folder}: the search printed no result")
    try:
        end_failing, end_working = (float(value) for value in ends[0])
    except ValueError as error:
        raise SpiceError(f"{folder}: unreadable ends {ends[0]}") from error
    return bool(end_failing), bool(end_working), values
