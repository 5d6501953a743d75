# Corners from the specification

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/keldyn.limits.toml")

# Model sections of the kit's cornerMOSlv.lib
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    tclk: float
    nlow: float


def number(entry, key, where):
    """A finite number from a corner entry, or an error that names the corner and key."""
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: {key} must be a number, got {value!r}")
    return float(value)


def load(path=LIMITS):
    """Every corner of the limits file, each at its own temperature."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = []
    for index, entry in enumerate(table.get("corner", [])):
        name = entry.get("name")
        where = f"{path}: corner {name or index + 1}"
        if not isinstance(name, str) or not name:
            raise ValueError(f"{where}: no name")
        if entry.get("process") not in PROCESSES:
            raise ValueError(f"{where}: process must be one of {', '.join(PROCESSES)}, got {entry.get('process')!r}")
        params = entry.get("params")
        if not isinstance(params, dict):
            raise ValueError(f"{where}: no params with tclk and nlow")
        corner = Corner(name, entry["process"], number(entry, "vdd", where), number(entry, "temp", where),
                        number(params, "tclk", where), number(params, "nlow", where))
        if corner.vdd <= 0 or corner.tclk <= 0 or not 0 < corner.nlow < corner.vdd:
            raise ValueError(f"{where}: vdd, tclk and nlow must be positive, with nlow below vdd")
        corners.append(corner)
    if not corners:
        raise ValueError(f"{path}: no corners")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a corner is named twice")
    return corners


def libraries(path=LIMITS):
    """The Liberty files of every corner of the limits file, {name: [paths]} in the file's order."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    found = {}
    for entry in entries:
        files = entry.get("lib")
        if not isinstance(entry.get("name"), str) or not isinstance(files, list) or not files:
            raise ValueError(f"{path}: every corner needs a name and its lib files")
        found[entry["name"]] = [Path(file) for file in files]
    if not found:
        raise ValueError(f"{path}: no corners")
    return found


def select(corners, names):
    """The corners named, in the file's order, or all of them when no name is given."""
    if not names:
        return list(corners)
    unknown = set(names) - {corner.name for corner in corners}
    if unknown:
        raise ValueError(f"unknown corner {', '.join(sorted(unknown))}")
    return [corner for corner in corners if corner.name in names]
