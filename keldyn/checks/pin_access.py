# Pin access check

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from keldyn.checks import pending

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = Path(__file__).with_suffix(".tcl")
BLOCK_ODB = Path("build/block/results/ihp-sg13g2/kd_block/base/6_final.odb")
BLOCK_TRACKS = Path("block/tracks.tcl")
FOLDER = Path("build/pin_access")

# A pin passes with this many access points on the tracks of one layer
NEEDED = 2

ORIENTS = ("R0", "MX", "MY", "R180")
ODB_ORIENTS = {"R0", "R90", "R180", "R270", "MY", "MYR90", "MX", "MXR90"}

# Pins that pin_access could not serve, by the word of their report line
BLOCKED = {"noaccess": "no access point", "nopattern": "no access pattern"}

# Where the cells stand: the placed block, each cell alone on the block's tracks, and each cell
# alone on the platform's tracks
SECTIONS = {
    "block": "in the block",
    "alone": "alone on the block's tracks",
    "platform": "alone on the platform's tracks",
}
COLUMNS = {"block": "block", "alone": "block tracks", "platform": "platform tracks"}


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Grid:
    start: int
    count: int
    step: int

    def holds(self, value):
        offset = value - self.start
        return offset % self.step == 0 and 0 <= offset // self.step < self.count


@dataclass(frozen=True)
class Place:
    instance: str
    cell: str
    pin: str
    orient: str
    site: int | None
    row: int | None


@dataclass
class Report:
    mode: str
    grids: dict
    points: dict
    blocked: dict


@dataclass(frozen=True)
class Figure:
    metal1: int
    metal2: int
    misses: int
    total: int


# Reading a report

def integer(text, where):
    try:
        return int(text)
    except ValueError:
        raise CheckError(f"{where}: {text!r} is not a whole number") from None


def place(words, where):
    instance, cell, pin, orient, site, row = words
    if orient not in ODB_ORIENTS:
        raise CheckError(f"{where}: unknown orientation {orient!r}")
    site = None if site == "-" else integer(site, where)
    row = None if row == "-" else integer(row, where)
    return Place(instance, cell, pin, orient, site, row)


def parse(path, mode):
    """A report of pin_access.tcl, read strictly: a line of any other form is an error."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise CheckError(f"{path} is empty")
    if lines[0] != f"keldyn pin access {mode}":
        raise CheckError(f"{path}:1: {lines[0]!r} is not the header of a {mode} report")
    if lines[-1] != "end":
        raise CheckError(f"{path} stops before its end line")

    report = Report(mode, {"Metal1": [], "Metal2": []}, {}, {})
    for number, line in enumerate(lines[1:-1], 2):
        where = f"{path}:{number}"
        words = line.split()
        kind = words[0] if words else ""
        if kind == "grid" and len(words) == 6:
            layer, axis = words[1:3]
            if (layer, axis) not in (("Metal1", "y"), ("Metal2", "x")):
                raise CheckError(f"{where}: tracks of {layer} in {axis} are not read")
            start, count, step = (integer(word, where) for word in words[3:])
            if count < 1 or step < 1:
                raise CheckError(f"{where}: a track pattern needs a count and a step")
            report.grids[layer].append(Grid(start, count, step))
        elif kind == "pin" and len(words) == 7:
            key = place(words[1:], where)
            if key in report.points:
                raise CheckError(f"{where}: {key.instance}/{key.pin} appears twice")
            report.points[key] = []
        elif kind == "point" and len(words) == 10:
            key = place(words[1:7], where)
            if key not in report.points or key in report.blocked:
                raise CheckError(f"{where}: a point of {key.instance}/{key.pin} before its pin line or after its verdict")
            report.points[key].append((words[7], integer(words[8], where), integer(words[9], where)))
        elif kind in BLOCKED and len(words) == 7:
            key = place(words[1:], where)
            if key not in report.points or report.points[key]:
                raise CheckError(f"{where}: {key.instance}/{key.pin} has no pin line, or points")
            report.blocked[key] = kind
        else:
            raise CheckError(f"{where}: unreadable line {line!r}")

    for layer, grids in report.grids.items():
        if not grids:
            raise CheckError(f"{path} gives no tracks on {layer}")
    if not report.points:
        raise CheckError(f"{path} holds no pin")
    return report


# Counting and judging

def on_tracks(value, grids):
    return any(grid.holds(value) for grid in grids)


def count(points, grids):
    """Points whose y lies on a Metal1 track, and points whose x lies on a Metal2 track."""
    metal1 = sum(on_tracks(y, grids["Metal1"]) for _, _, y in points)
    metal2 = sum(on_tracks(x, grids["Metal2"]) for _, x, _ in points)
    return metal1, metal2


def passes(metal1, metal2):
    return metal1 >= NEEDED or metal2 >= NEEDED


def counts(report):
    return {key: count(points, report.grids) for key, points in report.points.items()}


def least(figures):
    """The least count on each layer over a pin's placements, with the placements that miss."""
    figures = list(figures)
    if not figures:
        raise CheckError("a pin with no placement")
    return Figure(min(metal1 for metal1, _ in figures), min(metal2 for _, metal2 in figures),
                  sum(not passes(*figure) for figure in figures), len(figures))


def summary(counted):
    """Figure of each (cell, pin) over its placements."""
    grouped = {}
    for key, figure in counted.items():
        grouped.setdefault((key.cell, key.pin), []).append(figure)
    return {name: least(figures) for name, figures in grouped.items()}


def misses(section, counted, blocked=None):
    """(key, text) of each placement with too few points on both layers."""
    blocked = blocked or {}
    found = []
    for key, (metal1, metal2) in sorted(counted.items(), key=lambda item: sort_key(item[0])):
        if passes(metal1, metal2):
            continue
        if section == "block":
            name = f"block/{key.instance}/{key.pin}"
            text = f"{key.cell} {key.pin} in the block, {key.instance} ({key.orient})"
        else:
            name = f"{section}/{key.cell}/{key.pin}/{key.orient}/{key.site}/{key.row}"
            text = f"{key.cell} {key.pin} {SECTIONS[section]}, {key.orient} at site {key.site} of row {key.row}"
        text += f": {metal1} on Metal1 tracks, {metal2} on Metal2 tracks"
        if key in blocked:
            text += f", {BLOCKED[blocked[key]]}"
        found.append((name, text))
    return found


def sort_key(key):
    return (key.cell, key.pin, ORIENTS.index(key.orient) if key.orient in ORIENTS else len(ORIENTS),
            key.row if key.row is not None else -1, key.site if key.site is not None else -1, key.instance)


def check_sweep(keys, cells, orients):
    """Every cell that was asked for, each of its pins at every placement of one full set."""
    found = {}
    for key in keys:
        found.setdefault(key.cell, {}).setdefault(key.pin, set()).add((key.orient, key.site, key.row))
    for cell in cells:
        if cell not in found:
            raise CheckError(f"no pin of {cell} was run")
        placements = list(found[cell].values())
        if any(placement != placements[0] for placement in placements):
            raise CheckError(f"the pins of {cell} were not all run at the same placements")
        seen = placements[0]
        sites = {site for _, site, _ in seen}
        rows = {row for _, _, row in seen}
        if {orient for orient, _, _ in seen} != set(orients) or len(seen) != len(orients) * len(sites) * len(rows):
            raise CheckError(f"{cell} lacks placements: {len(seen)} runs on {len(sites)} sites and {len(rows)} rows")
    extra = set(found) - set(cells)
    if extra:
        raise CheckError(f"cells that were not asked for were run: {', '.join(sorted(extra))}")


# Running OpenROAD

@dataclass(frozen=True)
class Job:
    name: str
    mode: str
    settings: tuple

    def report(self, folder):
        return folder / f"{self.name}.txt"

    def log(self, folder):
        return folder / f"{self.name}.log"


def run(job, folder, timeout):
    report = job.report(folder)
    report.unlink(missing_ok=True)
    environment = dict(os.environ, KD_PA_MODE=job.mode, KD_PA_REPORT=str(report), KD_PA_THREADS="1",
                       **dict(job.settings))
    start = time.monotonic()
    with open(job.log(folder), "w") as log:
        try:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=ROOT,
                                  env=environment, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise CheckError(f"{job.name}: OpenROAD did not finish in {timeout} s; see {job.log(folder)}") from None
        except OSError as error:
            raise CheckError(f"{job.name}: OpenROAD did not start: {error}") from None
    if done.returncode:
        lines = job.log(folder).read_text(errors="replace").strip().splitlines()
        last = lines[-1] if lines else "no output"
        raise CheckError(f"{job.name}: OpenROAD exited with {done.returncode} ({last}); see {job.log(folder)}")
    print(f"pin_access: {job.name} done in {time.monotonic() - start:.0f} s", flush=True)
    return parse(report, job.mode)


def run_all(jobs, folder, timeout, workers):
    """Reports by job name. The jobs start in the order given, so the longest go first."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job.name: pool.submit(run, job, folder, timeout) for job in jobs}
        return {name: future.result() for name, future in futures.items()}


# Inputs

def platform():
    if not os.environ.get("FLOW_HOME"):
        raise CheckError("FLOW_HOME is not set")
    folder = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    if not folder.is_dir():
        raise CheckError(f"no platform {folder}")
    return folder


def routing_layers(folder):
    """The platform's signal routing layers, as set_routing_layers takes them."""
    text = (folder / "config.mk").read_text()
    found = {}
    for name in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER"):
        match = re.search(rf"^export\s+{name}\s*\??=\s*(\S+)", text, re.M)
        if not match:
            raise CheckError(f"{folder / 'config.mk'} sets no {name}")
        found[name] = match[1]
    return f"{found['MIN_ROUTING_LAYER']}-{found['MAX_ROUTING_LAYER']}"


def library(folder):
    """The project's LEFs, the site's first, and the cells that they hold."""
    sites, cells, names = [], [], []
    for path in sorted(folder.glob("*.lef")):
        macros = re.findall(r"^MACRO\s+(\S+)", path.read_text(), re.M)
        (cells if macros else sites).append(path)
        names += macros
    if not names:
        raise CheckError(f"no cell in {folder}/*.lef")
    return sites + cells, names


# Printing

def table(cells, sections):
    """Each pin's least points on Metal1 and Metal2 tracks, and its placements that miss, keldyn's
    cells first and then the kit's."""
    heads = [name for name in COLUMNS if name in sections]
    kit = sorted({cell for figures in sections.values() for cell, _ in figures} - set(cells))
    lines = [f"{'cell':27} {'pin':8}" + "".join(f"{COLUMNS[name]:>25}" for name in heads),
             f"{'':27} {'':8}" + "".join(f"{'M1':>9} {'M2':>4} {'miss':>10}" for _ in heads)]
    for cell in [*sorted(cells), *kit]:
        pins = sorted({pin for figures in sections.values() for name, pin in figures if name == cell})
        label = cell if cell in cells else f"{cell} (kit)"
        for pin in pins:
            line = f"{label:27} {pin:8}"
            for name in heads:
                figure = sections[name].get((cell, pin))
                if figure is None:
                    line += f"{'-':>9} {'-':>4} {'-':>10}"
                else:
                    line += f"{figure.metal1:>9} {figure.metal2:>4} {f'{figure.misses}/{figure.total}':>10}"
            lines.append(line)
    return "\n".join(lines)


def jobs(options, cells, kit, lefs, kit_folder, layers):
    """OpenROAD runs of the cells alone: on the platform's tracks one for each orientation, the
    longest first, and on the block's tracks one for all."""
    common = (("KD_PA_LEFS", " ".join(str(path) for path in [
        kit_folder / "lef" / "sg13g2_tech.lef", kit_folder / "lef" / "sg13g2_stdcell.lef", *lefs])),
        ("KD_PA_CELLS", " ".join([*cells, *kit])), ("KD_PA_LAYERS", layers))
    found = []
    if "platform" in options.tracks:
        tracks = ("KD_PA_TRACKS", str(kit_folder / "make_tracks.tcl"))
        found += [Job(f"platform_{orient}", "sweep", (*common, tracks, ("KD_PA_ORIENTS", orient)))
                  for orient in options.orients]
    if "block" in options.tracks:
        tracks = ("KD_PA_TRACKS", str(ROOT / BLOCK_TRACKS))
        found.append(Job("alone", "sweep", (*common, tracks, ("KD_PA_ORIENTS", " ".join(options.orients)))))
    return found


def judge(reports, ours, swept, orients, odb):
    """Each section's figures by (cell, pin), the misses of keldyn's cells (ours) and the kit's
    count. swept names the cells that stood alone."""
    sections, found, kit_misses = {}, [], 0
    for section in SECTIONS:
        parts = [report for name, report in reports.items() if name == section or name.startswith(f"{section}_")]
        if not parts:
            continue
        counted, blocked = {}, {}
        for report in parts:
            if report.grids != parts[0].grids:
                raise CheckError(f"the {section} runs laid different tracks")
            counted |= counts(report)
            blocked |= report.blocked
        if section == "block":
            absent = set(ours) - {key.cell for key in counted}
            if absent:
                raise CheckError(f"{odb} has no instance of {', '.join(sorted(absent))}")
        else:
            check_sweep(counted, swept, orients)
        sections[section] = summary(counted)
        found += misses(section, {key: value for key, value in counted.items() if key.cell in ours}, blocked)
        kit_misses += sum(not passes(*value) for key, value in counted.items() if key.cell not in ours)
    return sections, found, kit_misses


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m keldyn.checks.pin_access")
    parser.add_argument("--tracks", nargs="+", choices=["block", "platform"], default=["block", "platform"],
                        help="track grids on which each cell stands alone")
    parser.add_argument("--no-block", action="store_true", help="leave out the placed block")
    parser.add_argument("--cells", nargs="+", help="keldyn cells to place alone (all of lef/ by default)")
    parser.add_argument("--orients", nargs="+", choices=ORIENTS, default=list(ORIENTS))
    parser.add_argument("--kit", action="store_true", help="place the block's kit cells alone as well")
    parser.add_argument("--odb", default=str(ROOT / BLOCK_ODB))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--timeout", type=float, default=1800, help="seconds for each OpenROAD run")
    parser.add_argument("--folder", default=str(ROOT / FOLDER))
    parser.add_argument("--pending", help="pending list whose pin_access: rows name the known misses")
    options = parser.parse_args(arguments)
    start = time.monotonic()

    try:
        folder = Path(options.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        kit_folder = platform()
        layers = routing_layers(kit_folder)
        lefs, ours = library(ROOT / "lef")
        cells = options.cells or ours
        unknown = set(cells) - set(ours)
        if unknown:
            raise CheckError(f"no cell {', '.join(sorted(unknown))} in lef/")
        listed = pending.rows(options.pending, "pin_access") if options.pending else {}

        # Run the block first when its kit cells are to stand alone too, else beside the rest
        planned, reports, kit = [], {}, []
        if not options.no_block:
            planned.append(Job("block", "block", (("KD_PA_ODB", str(Path(options.odb).resolve())),
                                                  ("KD_PA_LAYERS", layers))))
        if options.kit:
            if options.no_block:
                raise CheckError("--kit takes its cells from the block, which --no-block leaves out")
            reports = run_all(planned, folder, options.timeout, 1)
            kit = sorted({key.cell for key in reports["block"].points} - set(ours))
            planned = []
        planned = jobs(options, cells, kit, lefs, kit_folder, layers) + planned
        print(f"pin_access: {len(planned)} OpenROAD runs on {options.workers} workers, output in {folder}", flush=True)
        reports |= run_all(planned, folder, options.timeout, options.workers)
        sections, found, kit_misses = judge(reports, ours, [*cells, *kit], options.orients, options.odb)
    except (CheckError, ValueError, OSError) as failure:
        print(f"pin_access: {failure}", file=sys.stderr)
        return 2

    # Print the figures, then the misses of keldyn's cells
    print(f"pin_access: access points on tracks, the least over each pin's placements, and the placements "
          f"with fewer than {NEEDED} on both layers")
    print(table(ours, sections))
    if any(cell not in ours for figures in sections.values() for cell, _ in figures):
        print(f"pin_access: the kit's cells, shown for comparison, miss at {kit_misses} placements")
    unlisted, _, stale = pending.report("pin_access", found, listed, options.pending)
    print(f"pin_access: done in {time.monotonic() - start:.0f} s")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
