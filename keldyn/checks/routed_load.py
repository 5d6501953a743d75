# Routed load of the N-to-P nets

import argparse
import csv
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from keldyn import specify, spef
from keldyn.checks import pending
from keldyn.characterize import corners as corner_table
from keldyn.characterize.cells import CELLS

ROOT = Path(__file__).resolve().parents[2]
BLOCK = Path("build/block/results/ihp-sg13g2/kd_block/base")
LIMITS = Path("signoff/keldyn.limits.toml")
TOLERANCES = Path("lib/keldyn_load_sensitivity.csv")
GENERATOR = "keldyn.studies.load_sensitivity"
KIT = "sg13g2_"

FEMTO = 1e-15


class InputError(RuntimeError):
    pass


# SPEF

def read_spef(path):
    """The block's parasitics from the project's SPEF reader, with each net's capacitors checked
    against its stated total and each coupling capacitor against the net that lists it."""
    try:
        parasitics = spef.read(path)
    except (ValueError, KeyError, IndexError) as error:
        message = str(error)
        raise InputError(message if str(path) in message else f"{path}: {message}") from error
    owners = parasitics.node_net()
    for net in parasitics.nets.values():
        added = sum(value for _, _, value in net.caps)
        if any(value < 0 for _, _, value in net.caps):
            raise InputError(f"{path}: a negative capacitor on {net.name}")
        if not math.isclose(added, net.total, rel_tol=1e-4, abs_tol=1e-21):
            raise InputError(f"{path}: the capacitors of {net.name} add up to {added / FEMTO:.6g} fF, its total is "
                             f"{net.total / FEMTO:.6g} fF")
        for first, second, _ in net.caps:
            if second is not None and net.name not in (owners.get(first), owners.get(second)):
                raise InputError(f"{path}: a coupling of {net.name} between {first} and {second} is not on it")
    return parasitics


# Verilog

def plain(name):
    """A name without the backslash of a Verilog escaped identifier."""
    return name.strip().removeprefix("\\")


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


def read_netlist(path):
    """Instances of the one module in a structural netlist, and its ports, each by name."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no netlist")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules, instances, ports = [], {}, set()
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        statement = re.sub(r"^endmodule\b\s*", "", statement)
        if not statement:
            continue
        words = statement.split(" ", 1)
        if words[0] == "module":
            modules.append(words[1].split("(")[0].strip())
            continue
        if words[0] in ("input", "output", "inout", "wire"):
            match = re.fullmatch(r"(\w+)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)", statement)
            if not match:
                raise InputError(f"{path}: cannot read {statement!r}")
            kind, high, low, declared = match.groups()
            if kind != "wire":
                for port in (plain(word) for word in declared.split(",")):
                    if high is None:
                        ports.add(port)
                    else:
                        first, last = sorted((int(high), int(low)))
                        ports.update(f"{port}[{bit}]" for bit in range(first, last + 1))
            continue
        match = re.fullmatch(r"(\S+) (\\\S+|\S+) ?\((.*)\)", statement)
        if not match or words[0] in ("assign", "module", "endmodule"):
            raise InputError(f"{path}: cannot read {statement!r}")
        cell, name, body = match.groups()
        connections = re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body)
        rest = re.sub(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", "", body).replace(",", "").strip()
        if rest or not connections:
            raise InputError(f"{path}: {name} has connections other than .PIN(net): {rest or body!r}")
        pins = {pin: plain(net) for pin, net in connections if net}
        name = plain(name)
        if name in instances:
            raise InputError(f"{path}: instance {name} twice")
        instances[name] = Instance(name, cell, pins)
    if len(modules) != 1:
        raise InputError(f"{path}: {len(modules)} modules, not one")
    return instances, ports


# Liberty

def read_liberty(path):
    """The library group of a Liberty file, by the reader of keldyn/specify.py."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no Liberty")
    try:
        return specify.read_liberty(path)
    except ValueError as error:
        raise InputError(str(error)) from error


def liberty_cells(paths):
    """Pin attributes of every cell in the files of one corner, capacitances in farads."""
    cells = {}
    for path in paths:
        library = read_liberty(path)
        unit = library.attributes.get("capacitive_load_unit")
        try:
            scale = float(unit[0]) * spef.UNITS[unit[1].upper()]
        except (TypeError, ValueError, KeyError, IndexError) as error:
            raise InputError(f"{path}: no capacitive_load_unit") from error
        for cell in (group for group in library.groups if group.kind == "cell"):
            name = cell.names[0]
            if name in cells:
                raise InputError(f"{path}: cell {name} is in two files of one corner")
            pins = {}
            for pin in (group for group in cell.groups if group.kind == "pin"):
                pins[pin.names[0]] = dict(pin.attributes) | {"scale": scale, "file": str(path)}
            cells[name] = pins
    return cells


def capacitance(cells, cell, pin, attribute):
    """A capacitance of a pin in farads; a missing or unreadable value fails."""
    entry = cells.get(cell, {}).get(pin)
    if entry is None:
        raise InputError(f"no pin {cell}/{pin} in the corner's Liberty")
    try:
        value = float(entry[attribute]) * entry["scale"]
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{entry['file']}: no {attribute} on {cell}/{pin}") from error
    if not math.isfinite(value) or value < 0:
        raise InputError(f"{entry['file']}: {attribute} of {cell}/{pin} is {value}")
    return value


# Corners and tolerances

def read_corners(path):
    """(name, Liberty paths) of each corner of the limits file."""
    try:
        table = corner_table.libraries(path)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        raise InputError(str(error)) from error
    return [(name, [ROOT / library for library in libraries]) for name, libraries in table.items()]


def read_tolerances(path):
    """The smallest tolerance in farads, with its run, for each corner, cell and check."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no tolerances; run make load_sensitivity")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(f"# Generated by {GENERATOR}"):
        raise InputError(f"{path}: the first line does not name {GENERATOR}")
    rows = list(csv.DictReader(line for line in lines[1:] if not line.startswith("#")))
    if not rows or not {"corner", "cell", "check", "run", "tolerance_fF"} <= set(rows[0]):
        raise InputError(f"{path}: no rows with corner, cell, check, run and tolerance_fF")
    found = {}
    for row in rows:
        try:
            value = float(row["tolerance_fF"]) * FEMTO
        except (TypeError, ValueError) as error:
            raise InputError(f"{path}: tolerance {row['tolerance_fF']!r}") from error
        if not math.isfinite(value) or not value > 0:
            raise InputError(f"{path}: tolerance {row['tolerance_fF']} of {row['cell']} at {row['corner']}")
        key = (row["corner"], row["cell"], row["check"])
        if key not in found or value < found[key][0]:
            found[key] = (value, row["run"])
    return found


def tolerance(tolerances, corner, cell, check):
    if (corner, cell, check) not in tolerances:
        raise InputError(f"no {check} tolerance for {cell} at {corner}")
    return tolerances[(corner, cell, check)]


# The check

@dataclass
class Interface:
    net: str
    driver: tuple = None
    partner: str = None
    receivers: list = field(default_factory=list)
    others: list = field(default_factory=list)
    coupling: float = None


def kind(cell):
    return CELLS[cell].kind if cell in CELLS else None


def interfaces(instances, ports):
    """Every net that an N output drives or a P data input takes, with what else it reaches."""
    on_net = {}
    for instance in instances.values():
        for pin, net in instance.pins.items():
            on_net.setdefault(net, []).append((instance, pin))
    found = {}
    for net, pins in on_net.items():
        drivers = [(instance, pin) for instance, pin in pins if kind(instance.cell) == "n"
                   and pin in CELLS[instance.cell].outputs]
        receivers = [(instance, pin) for instance, pin in pins if kind(instance.cell) == "p"
                     and pin.removesuffix("_N") in CELLS[instance.cell].driven]
        if not drivers and not receivers:
            continue
        entry = found[net] = Interface(net)
        entry.receivers = [(instance.name, instance.cell, pin) for instance, pin in receivers]
        entry.others = [(instance.name, instance.cell, pin) for instance, pin in pins
                        if (instance, pin) not in drivers + receivers]
        if net in ports:
            entry.others.append(("", "port", net))
        if drivers:
            instance, pin = drivers[0]
            entry.driver = (instance.name, instance.cell, pin)
            entry.partner = instance.pins.get("Q_N" if pin == "Q" else "Q")
            entry.others += [(instance.name, instance.cell, pin) for instance, pin in drivers[1:]]
    return found


def loads(found, parasitics, corners, instances, ports):
    """Wire, pin and whole load of each N-to-P net at each corner, in farads."""
    figures = {}
    for net, entry in found.items():
        if net not in parasitics.nets:
            raise InputError(f"net {net} of the netlist is not in the SPEF")

        # Check that the SPEF joins the same pins as the netlist
        joined = {f"{instance.name}:{pin}" for instance in instances.values() for pin, other in instance.pins.items()
                  if other == net} | ({net} if net in ports else set())
        if set(parasitics.nets[net].pins) != joined:
            raise InputError(f"net {net}: the SPEF joins {sorted(parasitics.nets[net].pins)}, the netlist "
                             f"{sorted(joined)}")
        wire = parasitics.nets[net].total
        for corner, cells in corners.items():
            # Take the P pin's fall_capacitance, since an N output only falls into a P data input, in
            # evaluation, and max_capacitance was found on that edge
            pins = sum(capacitance(cells, cell, pin, "fall_capacitance") for _, cell, pin in entry.receivers)
            limit = capacitance(cells, entry.driver[1], entry.driver[2], "max_capacitance") if entry.driver else None
            figures[(net, corner)] = {"wire": wire, "pins": pins, "whole": wire + pins, "max_capacitance": limit}
    return figures


def check(parasitics, instances, ports, corners, tolerances):
    """Figures of every N-to-P net at every corner, and the misses."""
    for net in sorted({net for instance in instances.values() for net in instance.pins.values()} | ports):
        if net not in parasitics.nets:
            raise InputError(f"net {net} of the netlist is not in the SPEF")
    found = interfaces(instances, ports)
    figures = loads(found, parasitics, corners, instances, ports)
    misses = []

    # Flag anything but one N output and P data inputs on a net
    for net, entry in sorted(found.items()):
        if entry.driver is None:
            misses.append((f"{net}/driver", f"{net}: no N output drives it"))
        if not entry.receivers:
            misses.append((f"{net}/receiver", f"{net}: no P data input takes it"))
        for name, cell, pin in entry.others:
            if cell == "port":
                misses.append((f"{net}/port/{pin}", f"{net}: the block's port {pin} is on an N-to-P net"))
            else:
                what = "kit cell" if cell.startswith(KIT) else "cell"
                misses.append((f"{net}/cell/{name}", f"{net}: {what} {cell} {name}/{pin} is on an N-to-P net"))

    # Compare the whole load with max_capacitance
    for (net, corner), figure in sorted(figures.items()):
        if figure["max_capacitance"] is not None and figure["whole"] > figure["max_capacitance"]:
            misses.append((f"{net}/max_capacitance/{corner}",
                           f"{net} at {corner}: whole load {figure['whole'] / FEMTO:.3f} fF over max_capacitance "
                           f"{figure['max_capacitance'] / FEMTO:.3f} fF of {found[net].driver[0]}/{found[net].driver[2]}"))

    # Compare Q with Q_N of each N cell
    for net, entry in sorted(found.items()):
        if entry.driver is None or entry.driver[2] != "Q":
            continue
        name, cell, _ = entry.driver
        if entry.partner not in found:
            misses.append((f"{name}/pair", f"{name}: Q_N does not drive an N-to-P net, so its pair is not matched"))
            continue
        entry.coupling = parasitics.coupling(net, entry.partner)
        found[entry.partner].coupling = entry.coupling
        for corner in corners:
            difference = abs(figures[(net, corner)]["whole"] - figures[(entry.partner, corner)]["whole"])
            allowed, run = tolerance(tolerances, corner, cell, "pair")
            for side in (net, entry.partner):
                figures[(side, corner)] |= {"pair": difference, "pair_tolerance": allowed}
            if difference > allowed:
                misses.append((f"{name}/pair/{corner}",
                               f"{name} at {corner}: Q and Q_N differ by {difference / FEMTO:.3f} fF of whole load, "
                               f"tolerance {allowed / FEMTO:.3f} fF ({run})"))
    for net, entry in found.items():
        if entry.driver and entry.driver[2] == "Q_N" and entry.partner not in found:
            misses.append((f"{entry.driver[0]}/pair", f"{entry.driver[0]}: Q does not drive an N-to-P net, so its pair is not matched"))

    # Compare the N drivers of each P cell
    for instance in sorted(instances.values(), key=lambda instance: instance.name):
        if kind(instance.cell) != "p" or len(CELLS[instance.cell].driven) < 2:
            continue
        groups = {pair: [instance.pins.get(pin) for pin in (pair, f"{pair}_N")] for pair in CELLS[instance.cell].driven}
        if any(net not in found for nets in groups.values() for net in nets):
            misses.append((f"{instance.name}/drivers", f"{instance.name}: a data input is not on an N-to-P net"))
            continue
        for corner in corners:
            allowed, run = tolerance(tolerances, corner, instance.cell, "drivers")
            for (first, one), (second, other) in itertools.combinations(groups.items(), 2):
                difference, worst = max((abs(figures[(a, corner)]["whole"] - figures[(b, corner)]["whole"]), (a, b))
                                        for a, b in itertools.product(one, other))
                for net in one + other:
                    previous = figures[(net, corner)].get("drivers", 0.0)
                    figures[(net, corner)] |= {"drivers": max(previous, difference), "drivers_tolerance": allowed}
                if difference > allowed:
                    misses.append((f"{instance.name}/drivers/{corner}",
                                   f"{instance.name} at {corner}: its {first} and {second} drivers differ by "
                                   f"{difference / FEMTO:.3f} fF of whole load ({worst[0]} against {worst[1]}), "
                                   f"tolerance {allowed / FEMTO:.3f} fF ({run})"))
    return found, figures, misses


# Report

COLUMNS = ["net", "driver", "corner", "wire_fF", "pins_fF", "whole_fF", "max_capacitance_fF", "pair_fF",
           "pair_tolerance_fF", "drivers_fF", "drivers_tolerance_fF", "coupling_fF"]


def rows(found, figures, corners):
    made = []
    for net, entry in sorted(found.items()):
        for corner in corners:
            figure = figures[(net, corner)]
            row = {"net": net, "driver": f"{entry.driver[0]}/{entry.driver[2]}" if entry.driver else "-",
                   "corner": corner}
            for column in COLUMNS[3:]:
                value = getattr(entry, "coupling", None) if column == "coupling_fF" else \
                    figure.get(column.removesuffix("_fF"))
                row[column] = "-" if value is None else f"{value / FEMTO:.3f}"
            made.append(row)
    return made


def table(made):
    widths = [max(len(column), *(len(row[column]) for row in made)) for column in COLUMNS]
    lines = [dict(zip(COLUMNS, COLUMNS))] + made
    return "\n".join("  ".join(line[column].ljust(width) for column, width in zip(COLUMNS, widths)).rstrip()
                     for line in lines)


def run(spef, netlist, limits, tolerances):
    """Read every input, then check: the corners, the N-to-P nets, their figures and the misses."""
    corners = {name: liberty_cells(paths) for name, paths in read_corners(limits)}
    allowed = read_tolerances(tolerances)
    parasitics = read_spef(spef)
    instances, ports = read_netlist(netlist)
    found, figures, misses = check(parasitics, instances, ports, corners, allowed)
    if not found:
        raise InputError(f"{netlist} holds no N-to-P net")
    return list(corners), found, figures, misses


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m keldyn.checks.routed_load")
    parser.add_argument("--spef", default=str(ROOT / BLOCK / "6_final.spef"))
    parser.add_argument("--netlist", default=str(ROOT / BLOCK / "6_final.v"))
    parser.add_argument("--limits", default=str(ROOT / LIMITS))
    parser.add_argument("--tolerances", default=str(ROOT / TOLERANCES))
    parser.add_argument("--out", help="folder for the figures as routed_load.csv")
    parser.add_argument("--pending", help="pending list whose routed_load: rows name the known misses")
    options = parser.parse_args(arguments)

    try:
        corners, found, figures, misses = run(options.spef, options.netlist, options.limits, options.tolerances)
        listed = pending.rows(options.pending, "routed_load") if options.pending else {}
    except (InputError, ValueError) as failure:
        print(f"routed_load: {failure}", file=sys.stderr)
        return 2

    # Print every net's figures, then the misses
    made = rows(found, figures, corners)
    print(f"routed_load: {len(found)} N-to-P nets of {options.netlist} at {len(corners)} corners, in fF")
    print(table(made))
    if options.out:
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        with open(out / "routed_load.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
            writer.writeheader()
            writer.writerows(made)
        print(f"wrote {out / 'routed_load.csv'}")
    # A miss that a pending row lists is printed and kept; any other fails, as does a row with no miss
    unlisted, _, stale = pending.report("routed_load", misses, listed, options.pending)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
