# Corners from the specification

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/keldyn.limits.toml")

# The slow corner's tables hold the worse of its own temperature and -40 C
COLD = {"slow_1p08V_125C": -40}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    tclk: float

    @property
    def temps(self):
        return [self.temp] + ([COLD[self.name]] if self.name in COLD else [])


def load(path=LIMITS):
    """Every corner of the limits file."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = []
    for entry in table.get("corner", []):
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              float(entry["params"]["tclk"])))
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners
