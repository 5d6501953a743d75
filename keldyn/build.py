# Build the library's layouts and LEF

import sys
from pathlib import Path

import gdstk

from keldyn import lef
from keldyn import rules as rule_table
from keldyn.cells import CELLS


def write_gds(rules, name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(CELLS[name].build(rules).cell)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    print(f"wrote {path}")
    return path


def write_lef(rules, name, gds, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.lef"
    path.write_text(lef.library(gds, name, rules, CELLS[name].PINS))
    print(f"wrote {path}")


def main(arguments):
    rules = rule_table.load()
    names = arguments or list(CELLS)
    for name in names:
        gds = write_gds(rules, name, Path("build/gds"))
        write_lef(rules, name, gds, Path("build/lef"))
    Path("build/lef/kd_dh_site.lef").write_text(lef.site())
    print("wrote build/lef/kd_dh_site.lef")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
