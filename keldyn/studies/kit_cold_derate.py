# Cold derate of the kit cells in the block

import argparse
import csv
import math
import multiprocessing
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from keldyn import specify
from keldyn.characterize import corners as corner_table
from keldyn.characterize import measure, run, spice
from keldyn.studies import StudyError, write_table

GENERATOR = "keldyn.studies.kit_cold_derate"
STUDY = Path("lib/kit_cold_derate.csv")

# The kit has a slow Liberty at 125 C alone, so the study runs the slow process at both temperatures
HOT, COLD = "slow_1p08V_125C", "slow_1p08V_m40C"

NETLIST = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
LIBERTY = Path("libs.ref") / "sg13g2_stdcell" / "lib"

# Thresholds of the kit's Liberty, in share of VDD
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# Points of the kit Liberty's delay index. The kit inputs of the routed block see 0 to 0.24 ns at
# slow, and each cell takes two loads of its own table that bracket its loads there (up to 37 fF on
# sg13g2_buf_1)
SLEWS = (0.0186e-9, 0.0966e-9, 0.3294e-9)
LOADS = {
    "sg13g2_dllr_1": (0.001e-12, 0.0234e-12),
    "sg13g2_buf_1": (0.001e-12, 0.039e-12),
    "sg13g2_buf_2": (0.001e-12, 0.0468e-12),
    "sg13g2_buf_4": (0.001e-12, 0.0936e-12),
    "sg13g2_buf_8": (0.001e-12, 0.1872e-12),
    "sg13g2_buf_16": (0.001e-12, 0.3744e-12),
    "sg13g2_dlygate4sd3_1": (0.001e-12, 0.0234e-12),
}

# Setup and hold: both edges at the first point of the kit's 4x4 constraint index, near the 0.05 to
# 0.08 ns that the latches see in the block, with the lightest load on Q and Q_N
CHECK_SLEW = 0.0186e-9
CHECK_LOAD = 0.001e-12

# Each input edge of a delay run gets a slot of its own, long enough for the slowest arc to settle
START = 0.5e-9
SLOT = 2.5e-9

# Setup and hold searches: GATE_N closes the latch here, Q is judged at the end, and the D edge's
# offset is bisected between a failing and a working end down to 0.73 ps
CLOSE = 1.5e-9
CHECK_STOP = 3.5e-9
CHECK_WINDOWS = {"setup": (-0.5e-9, 1.0e-9), "hold": (-1.0e-9, 0.5e-9)}
CHECK_STEPS = 11

# Check of method: the 125 C figures against the kit's slow Liberty at the same points. The
# schematic netlists carry none of the cells' own wiring, so they run up to 20 % fast at 1 fF in the
# largest buffers. Delays at each cell's heavier load, and setup and hold, must lie in this band,
# which a factor of 2 or a swapped edge would leave. The other points are written beside them.
CHECK_BAND = (0.85, 1.15)

COLUMNS = ["cell", "kind", "related", "related_edge", "pin", "pin_edge", "slew_ns", "load_pF", "hot_ns", "cold_ns",
           "ratio", "hot_transition_ns", "cold_transition_ns", "transition_ratio", "liberty_ns", "to_liberty"]
KINDS = ("delay", "setup", "hold")

RESOLUTION = (CHECK_WINDOWS["setup"][1] - CHECK_WINDOWS["setup"][0]) / 2 ** CHECK_STEPS

METHOD = (f"schematic netlists of the kit's {NETLIST.name}, read from $PDK_ROOT, at ss and 1.08 V, ideal ramps of "
          f"{', '.join(f'{slew * 1e9:g}' for slew in SLEWS)} ns (20 to 80 %) into two loads of each cell's table, "
          f"delays at 50 %, setup and hold of D to GATE_N rising bisected to {RESOLUTION * 1e12:.2f} ps with "
          f"{CHECK_SLEW * 1e9:g} ns on both pins and judged by Q and Q_N {(CHECK_STOP - CLOSE) * 1e9:g} ns after "
          "GATE_N rises")


@dataclass(frozen=True)
class Kit:
    """A kit cell type with its ports in netlist order, the input edges of one run and the arcs measured."""
    ports: tuple
    start: dict
    events: tuple
    arcs: tuple

    @property
    def inputs(self):
        return tuple(self.start)

    @property
    def outputs(self):
        return tuple(port for port in self.ports if port not in self.start and port not in ("VDD", "VSS"))


BUFFER = Kit(ports=("X", "A", "VDD", "VSS"), start={"A": 0},
             events=(("A", "rise"), ("A", "fall")),
             arcs=((0, "X", "rise"), (1, "X", "fall")))

# The latch is transparent while GATE_N is low. Each edge of GATE_N, D and RESET_B that the block's
# paths use appears once; the others set up the state before it
LATCH = Kit(ports=("Q", "Q_N", "D", "GATE_N", "RESET_B", "VDD", "VSS"), start={"D": 0, "GATE_N": 0, "RESET_B": 1},
            events=(("GATE_N", "rise"), ("D", "rise"), ("GATE_N", "fall"), ("GATE_N", "rise"), ("D", "fall"),
                    ("GATE_N", "fall"), ("D", "rise"), ("D", "fall"), ("D", "rise"), ("GATE_N", "rise"),
                    ("RESET_B", "fall")),
            arcs=((2, "Q", "rise"), (2, "Q_N", "fall"), (5, "Q", "fall"), (5, "Q_N", "rise"),
                  (6, "Q", "rise"), (6, "Q_N", "fall"), (7, "Q", "fall"), (7, "Q_N", "rise"),
                  (10, "Q", "fall"), (10, "Q_N", "rise")))

# Kit cells that the block's flow places, the clock tree choosing among the buffers
CELLS = {
    "sg13g2_dllr_1": LATCH,
    "sg13g2_buf_1": BUFFER,
    "sg13g2_buf_2": BUFFER,
    "sg13g2_buf_4": BUFFER,
    "sg13g2_buf_8": BUFFER,
    "sg13g2_buf_16": BUFFER,
    "sg13g2_dlygate4sd3_1": BUFFER,
}


def kit_netlist():
    """The kit's transistor netlist under $PDK_ROOT, which the decks include in place."""
    try:
        path = spice.kit() / NETLIST
    except spice.SpiceError as error:
        raise StudyError(f"{error}; the study needs the kit's {NETLIST.name}") from error
    if not path.is_file():
        raise StudyError(f"{path}: no kit netlist; the study needs sg13g2_stdcell.spice from the IHP PDK")
    return path


def kit_liberty(corner_name):
    path = spice.kit() / LIBERTY / f"sg13g2_stdcell_{corner_name}.lib"
    if not path.is_file():
        raise StudyError(f"{path}: no kit Liberty at {corner_name}")
    return path


def full_ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def slot_time(index):
    return START + index * SLOT


def source(name, kit, slew, vdd):
    """PWL of one input: its start level, then a ramp centred on each of its events' slots."""
    level = kit.start[name] * vdd
    ramp = full_ramp(slew)
    points = [f"0 {level:.6g}"]
    for index, (pin, edge) in enumerate(kit.events):
        if pin != name:
            continue
        new = vdd if edge == "rise" else 0.0
        middle = slot_time(index)
        points += [f"{middle - ramp / 2:.6g} {level:.6g}", f"{middle + ramp / 2:.6g} {new:.6g}"]
        level = new
    return f"pwl({' '.join(points)})"


def node(pin, *where):
    return "_".join([pin.lower()] + [str(index) for index in where])


def delay_deck(name, corner, temp, netlist):
    """One run of a cell at one temperature: an instance for each slew and load, each input edge in its own slot."""
    kit = CELLS[name]
    vdd = corner.vdd
    lines = [f"* {name} delays at {corner.process}, {vdd:g} V, {temp:g} C", spice.header(corner, temp),
             f".include {netlist}", "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for row, slew in enumerate(SLEWS):
        for pin in kit.inputs:
            lines.append(f"v{node(pin, row)} {node(pin, row)} 0 {source(pin, kit, slew, vdd)}")
        for column, load in enumerate(LOADS[name]):
            nodes = [{"VDD": "vdd", "VSS": "vss"}.get(port) or (node(port, row) if port in kit.start
                                                                else node(port, row, column)) for port in kit.ports]
            lines.append(f"x{row}_{column} {' '.join(nodes)} {name}")
            lines += [f"c{node(pin, row, column)} {node(pin, row, column)} 0 {load:.6g}" for pin in kit.outputs]
    vectors = [f"v({node(pin, row)})" for row in range(len(SLEWS)) for pin in kit.inputs]
    vectors += [f"v({node(pin, row, column)})" for row in range(len(SLEWS)) for column in range(len(LOADS[name]))
                for pin in kit.outputs]
    stop = slot_time(len(kit.events))
    lines += [".control", "set wr_singlescale", f"tran 2p {stop:.6g} 0 10p", f"wrdata delays.txt {' '.join(vectors)}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), vectors


def crossings(time_, value, vdd, edge, after, before):
    """Times of the 50 %, 20 % and 80 % crossings of one edge inside a window."""
    direction = 1 if edge == "rise" else -1
    found = {}
    for level in (DELAY_LEVEL, SLEW_LOW, SLEW_HIGH):
        found[level] = measure.crossing(time_, value, level * vdd, direction, after, before)
    return found


def measure_delays(name, folder, corner, vectors):
    """Delay and transition of every arc at every slew and load of one run."""
    kit = CELLS[name]
    table = spice.read_table(Path(folder) / "delays.txt", vectors)
    time_ = table["time"]
    found = []
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS[name]):
            for slot, output, edge in kit.arcs:
                related, related_edge = kit.events[slot]
                start, end = slot_time(slot) - full_ramp(slew), slot_time(slot + 1) - full_ramp(max(SLEWS))
                where = f"{name} {related} {related_edge} to {output} {edge} at {slew * 1e9:g} ns, {load * 1e12:g} pF"
                try:
                    given = crossings(time_, table[f"v({node(related, row)})"], corner.vdd, related_edge, start, end)
                    taken = crossings(time_, table[f"v({node(output, row, column)})"], corner.vdd, edge,
                                      given[DELAY_LEVEL], end)
                except measure.MeasureError as error:
                    raise StudyError(f"{where}: {error}") from error
                found.append({"cell": name, "kind": "delay", "related": related, "related_edge": related_edge,
                              "pin": output, "pin_edge": edge, "slew": slew, "load": load,
                              "value": taken[DELAY_LEVEL] - given[DELAY_LEVEL],
                              "transition": abs(taken[SLEW_HIGH] - taken[SLEW_LOW])})
    return found


def check_trial(kind, edge, vdd):
    """Control lines of one latch trial with the D edge at the offset in the vector offset."""
    ramp = full_ramp(CHECK_SLEW)
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)

    # Setup wants the new value captured and counts the offset before the closing edge. Hold wants
    # the old value kept and counts it after that edge
    kept = new if kind == "setup" else old
    sign = "-" if kind == "setup" else "+"
    judged = f"{CHECK_STOP - 0.1e-9:.6g}"
    if kept > 0:
        verdict = f"(q_end >= {0.9 * vdd:.6g}) & (q_n_end <= {0.1 * vdd:.6g})"
    else:
        verdict = f"(q_end <= {0.1 * vdd:.6g}) & (q_n_end >= {0.9 * vdd:.6g})"
    return [
        f"let k_start = {CLOSE - ramp / 2:.6g} {sign} offset",
        f"let k_stop = k_start + {ramp:.6g}",
        f"alter @vd[pwl] = [ 0 {old:.6g} $&k_start {old:.6g} $&k_stop {new:.6g} ]",
        f"tran 2p {CHECK_STOP:.6g} 0 10p",
        f"meas tran q_end FIND v(q) AT={judged}",
        f"meas tran q_n_end FIND v(q_n) AT={judged}",
        f"let verdict = {verdict}",
        "set works = $&verdict",
        "destroy all",
    ]


def check_deck(kind, edge, corner, temp, netlist):
    """One run that bisects the D edge's offset from GATE_N rising for one check and edge."""
    vdd = corner.vdd
    ramp = full_ramp(CHECK_SLEW)
    old = 0.0 if edge == "rise" else vdd
    lines = [f"* sg13g2_dllr_1 {kind} of D {edge} at {corner.process}, {vdd:g} V, {temp:g} C",
             spice.header(corner, temp), f".include {netlist}", "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vd d 0 pwl(0 {old:.6g} 1 {old:.6g})",
             f"vgate_n gate_n 0 pwl(0 0 {CLOSE - ramp / 2:.6g} 0 {CLOSE + ramp / 2:.6g} {vdd:.6g})",
             f"vreset_b reset_b 0 {vdd:.6g}",
             "xlatch q q_n d gate_n reset_b vdd vss sg13g2_dllr_1",
             f"cq q 0 {CHECK_LOAD:.6g}", f"cq_n q_n 0 {CHECK_LOAD:.6g}", ".control"]
    failing, working = CHECK_WINDOWS[kind]
    lines += spice.bisection("offset", failing, working, lambda: check_trial(kind, edge, vdd), CHECK_STEPS)
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def measure_check(kind, edge, folder, printed):
    end_failing, end_working, values = spice.bisected(printed, folder)
    if end_failing or not end_working:
        raise StudyError(f"sg13g2_dllr_1 {kind} of D {edge}: the window's ends gave {int(end_failing)} and "
                         f"{int(end_working)}, not 0 and 1")
    return {"cell": "sg13g2_dllr_1", "kind": kind, "related": "GATE_N", "related_edge": "rise", "pin": "D",
            "pin_edge": edge, "slew": CHECK_SLEW, "load": CHECK_LOAD, "value": values["result"], "transition": None}


def job(task):
    kind, detail, corner, temp, netlist = task
    folder = run.worker["folder"]
    before = os.times()
    if kind == "delay":
        deck, vectors = delay_deck(detail, corner, temp, netlist)
        spice.run(deck, folder)
        found = measure_delays(detail, folder, corner, vectors)
    else:
        check, edge = detail
        found = [measure_check(check, edge, folder, spice.run(check_deck(check, edge, corner, temp, netlist), folder))]
    after = os.times()
    spent = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    print(f"kit_cold_derate: {kind} {' '.join(detail) if kind != 'delay' else detail} at {temp:g} C done", flush=True)
    return temp, found, spent


def tasks(corners, netlist):
    hot, cold = corners
    for corner in (hot, cold):
        for name in CELLS:
            yield "delay", name, corner, corner.temp, netlist
        for check in ("setup", "hold"):
            for edge in ("rise", "fall"):
                yield "check", (check, edge), corner, corner.temp, netlist


# Ratios and the derate taken from them

def ratio(hot, cold, what):
    """cold / hot of one figure, which must keep its sign and not be zero."""
    for value in (hot, cold):
        if not math.isfinite(value) or value == 0:
            raise StudyError(f"{what}: {value!r} cannot be derated")
    if (hot > 0) != (cold > 0):
        raise StudyError(f"{what}: {hot * 1e9:.4f} ns at 125 C and {cold * 1e9:.4f} ns at -40 C differ in sign, "
                         "so no factor of the hot value gives the cold one")
    return cold / hot


def pair(hot_rows, cold_rows):
    """Study rows from the runs at both temperatures, matched by cell, kind, arc and point."""
    def key(row):
        return (row["cell"], row["kind"], row["related"], row["related_edge"], row["pin"], row["pin_edge"],
                row["slew"], row["load"])
    cold = {key(row): row for row in cold_rows}
    if len(cold) != len(cold_rows) or set(cold) != {key(row) for row in hot_rows}:
        raise StudyError("the runs at 125 C and -40 C hold different arcs")
    made = []
    for row in hot_rows:
        other = cold[key(row)]
        what = f"{row['cell']} {row['kind']} {row['related']} {row['related_edge']} to {row['pin']} {row['pin_edge']}"
        entry = {name: row[name] for name in ("cell", "kind", "related", "related_edge", "pin", "pin_edge", "slew",
                                              "load")}
        entry.update(hot=row["value"], cold=other["value"], ratio=ratio(row["value"], other["value"], what))
        if row["kind"] == "delay":
            entry.update(hot_transition=row["transition"], cold_transition=other["transition"],
                         transition_ratio=ratio(row["transition"], other["transition"], f"{what} transition"))
        made.append(entry)
    return made


def worst(rows):
    """The factor that covers every row of one kind: the largest cold / hot where the figures are
    positive, since a larger figure is the worse one for a late delay, a setup and a hold alike, and
    the smallest where they are negative."""
    if not rows:
        raise StudyError("no rows to take a factor from")
    signs = {row["hot"] > 0 for row in rows}
    if len(signs) != 1:
        raise StudyError(f"{rows[0]['cell']} {rows[0]['kind']}: positive and negative figures, so no single factor "
                         "covers them")
    ratios = [row["ratio"] for row in rows]
    return max(ratios) if signs.pop() else min(ratios)


def factors(rows):
    """Derate of each cell at slow and -40 C: early and late cell delay, and the setup and hold checks.

    Late delays take the largest ratio over the cell's arcs and points and early delays the smallest,
    so that both bound the cold delay of every arc.
    """
    found = {}
    for name in sorted({row["cell"] for row in rows}):
        own = [row for row in rows if row["cell"] == name]
        delays = [row for row in own if row["kind"] == "delay"]
        if not delays:
            raise StudyError(f"{name}: no delay rows")
        ratios = [row["ratio"] for row in delays]
        entry = {"late": max(ratios), "early": min(ratios)}
        for kind in ("setup", "hold"):
            checks = [row for row in own if row["kind"] == kind]
            if checks:
                entry[kind] = worst(checks)
        found[name] = entry
    return found


# The study file

FORMATS = {"slew_ns": ".4f", "load_pF": ".4f", "hot_ns": ".5f", "cold_ns": ".5f", "ratio": ".4f",
           "hot_transition_ns": ".5f", "cold_transition_ns": ".5f", "transition_ratio": ".4f", "liberty_ns": ".5f",
           "to_liberty": ".4f"}


def cells_of(entry):
    """One row of the file from a study entry, in ns and pF."""
    nanoseconds = {"hot_ns": entry["hot"], "cold_ns": entry["cold"], "slew_ns": entry["slew"],
                   "hot_transition_ns": entry.get("hot_transition"), "cold_transition_ns": entry.get("cold_transition"),
                   "liberty_ns": entry.get("liberty")}
    values = {name: entry[name] for name in ("cell", "kind", "related", "related_edge", "pin", "pin_edge")}
    values.update({name: None if value is None else value * 1e9 for name, value in nanoseconds.items()})
    values.update(load_pF=entry["load"] * 1e12, ratio=entry["ratio"], transition_ratio=entry.get("transition_ratio"),
                  to_liberty=entry.get("to_liberty"))
    return ["" if values[column] is None else format(values[column], FORMATS.get(column, "")) for column in COLUMNS]


def write(made, path, notes):
    write_table(path, f"{GENERATOR}: kit cells of the block at ss and 1.08 V, 125 C and -40 C, ratio = cold / hot",
                [METHOD, *notes], COLUMNS, [cells_of(entry) for entry in made])


def number(row, column, path, line):
    try:
        value = float(row[column])
    except (TypeError, ValueError):
        raise StudyError(f"{path}:{line}: {column} is {row.get(column)!r}") from None
    if not math.isfinite(value):
        raise StudyError(f"{path}:{line}: {column} is {value}")
    return value


def read(path=STUDY):
    """Rows of the committed study, in seconds and farads, after checking its generator line, columns
    and figures."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no kit cold-derate study; run make kit_cold_derate")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(f"# Generated by {GENERATOR}"):
        raise StudyError(f"{path}: the first line does not name {GENERATOR}")
    body = [(number, line) for number, line in enumerate(lines, 1) if not line.startswith("#")]
    if not body:
        raise StudyError(f"{path}: no header row")
    header = next(csv.reader([body[0][1]]))
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise StudyError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for line, text in body[1:]:
        row = dict(zip(header, next(csv.reader([text]))))
        if row["kind"] not in KINDS:
            raise StudyError(f"{path}:{line}: kind {row['kind']!r} is none of {', '.join(KINDS)}")
        hot, cold = (number(row, column, path, line) * 1e-9 for column in ("hot_ns", "cold_ns"))
        entry = {name: row[name] for name in ("cell", "kind", "related", "related_edge", "pin", "pin_edge")}
        entry.update(slew=number(row, "slew_ns", path, line) * 1e-9, load=number(row, "load_pF", path, line) * 1e-12,
                     hot=hot, cold=cold, ratio=number(row, "ratio", path, line))
        what = f"{path}:{line}"
        if abs(entry["ratio"] - ratio(hot, cold, what)) > 2e-3 * abs(entry["ratio"]):
            raise StudyError(f"{what}: ratio {entry['ratio']} is not cold_ns / hot_ns")
        rows.append(entry)
    if not rows:
        raise StudyError(f"{path}: no rows")
    return rows


# Check of method against the kit's slow Liberty

def liberty_value(library, entry):
    """The kit Liberty's delay, setup or hold at a study point, which lies on the table's index."""
    delays, checks = specify.cell_tables(library, entry["cell"])
    edge = "rise" if entry["pin_edge"] == "rise" else "fall"
    if entry["kind"] == "delay":
        tables = delays.get((entry["related"], entry["pin"]), {}).get(edge, [])
        picks = {"input_net_transition": entry["slew"] * 1e9, "total_output_net_capacitance": entry["load"] * 1e12}
    else:
        tables = [table for table in checks.get((entry["kind"], "posedge", entry["pin"], entry["related"]), [])
                  if table.kind == f"{edge}_constraint"]
        picks = {"constrained_pin_transition": entry["slew"] * 1e9, "related_pin_transition": entry["slew"] * 1e9}
    if len(tables) != 1:
        raise StudyError(f"{library.source}: {len(tables)} tables for {entry['cell']} {entry['kind']} "
                         f"{entry['related']} to {entry['pin']} {edge}")
    table = tables[0]
    positions = {}
    for variable, axis in zip(table.variables, table.axes):
        near = [index for index, value in enumerate(axis) if math.isclose(value, picks[variable], rel_tol=1e-6)]
        if variable not in picks or not near:
            raise StudyError(f"{table.where}: {picks.get(variable)} is not on the index of {variable}")
        positions[variable] = near[0]
    return table.entry(positions)[0] * 1e-9


def gated(entry):
    """Whether the check of method holds a figure to CHECK_BAND."""
    return entry["kind"] != "delay" or entry["load"] == max(LOADS[entry["cell"]])


def cross_check(made, library):
    """Each 125 C figure beside the kit's slow Liberty, and a note of how far they lie apart."""
    outside = []
    for entry in made:
        entry["liberty"] = liberty_value(library, entry)
        entry["to_liberty"] = entry["hot"] / entry["liberty"]
        if gated(entry) and not CHECK_BAND[0] <= entry["to_liberty"] <= CHECK_BAND[1]:
            outside.append(entry)

    def span(entries):
        ratios = [entry["to_liberty"] for entry in entries]
        return f"{min(ratios):.3f} to {max(ratios):.3f}" if ratios else "none"

    heavy = [entry for entry in made if entry["kind"] == "delay" and gated(entry)]
    light = [entry for entry in made if not gated(entry)]
    checks = [entry for entry in made if entry["kind"] != "delay"]
    note = (f"check of method: 125 C over the kit's slow Liberty at the same points, delays {span(heavy)} at each "
            f"cell's heavier load and {span(light)} at 1 fF, setup and hold {span(checks)}, "
            f"held to {CHECK_BAND[0]:g} to {CHECK_BAND[1]:g} but at 1 fF")
    if outside:
        entry = max(outside, key=lambda entry: abs(math.log(entry["to_liberty"])))
        raise StudyError(f"{note}; {len(outside)} outside, worst {entry['cell']} {entry['kind']} {entry['related']} "
                         f"{entry['related_edge']} to {entry['pin']} {entry['pin_edge']} at {entry['slew'] * 1e9:g} ns "
                         f"and {entry['load'] * 1e12:g} pF: {entry['hot'] * 1e9:.4f} ns here, "
                         f"{entry['liberty'] * 1e9:.4f} ns in Liberty")
    return note


def main(arguments):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--limits", default="signoff/keldyn.limits.toml")
    parser.add_argument("--work", default="build/kit_cold_derate")
    parser.add_argument("--out", default=str(STUDY))
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(arguments)

    # Check every input before any run
    try:
        netlist = kit_netlist()
        library = specify.read_liberty(kit_liberty(HOT))
    except (StudyError, ValueError) as failure:
        print(f"kit_cold_derate: {failure}", file=sys.stderr)
        return 1
    corners = {corner.name: corner for corner in corner_table.load(options.limits)}
    missing = [name for name in (HOT, COLD) if name not in corners]
    if missing:
        parser.error(f"{options.limits} has no corner {', '.join(missing)}")
    hot, cold = corners[HOT], corners[COLD]
    if (hot.process, hot.vdd) != (cold.process, cold.vdd):
        parser.error(f"{HOT} and {COLD} must differ in temperature alone")

    # Run every cell and check at both temperatures
    todo = list(tasks((hot, cold), netlist))
    print(f"kit_cold_derate: {len(todo)} ngspice runs on {options.workers} workers; {METHOD}", flush=True)
    start = time.time()
    try:
        with multiprocessing.Pool(options.workers, run.start_worker, (options.work,)) as pool:
            results = pool.map(job, todo, chunksize=1)
        print(f"kit_cold_derate: runs took {time.time() - start:.0f} s, "
              f"{sum(spent for _, _, spent in results):.0f} s of ngspice processor time", flush=True)
        hot_rows = [row for temp, rows, _ in results if temp == hot.temp for row in rows]
        cold_rows = [row for temp, rows, _ in results if temp == cold.temp for row in rows]
        made = pair(hot_rows, cold_rows)
        note = cross_check(made, library)
        derates = factors(made)
    except (StudyError, spice.SpiceError, ValueError) as failure:
        print(f"kit_cold_derate: {failure}", file=sys.stderr)
        return 1
    print(f"kit_cold_derate: {note}")

    # Print and write the table
    for entry in made:
        print(f"kit_cold_derate: {entry['cell']} {entry['kind']} {entry['related']} {entry['related_edge']} to "
              f"{entry['pin']} {entry['pin_edge']} at {entry['slew'] * 1e9:g} ns, {entry['load'] * 1e12:g} pF: "
              f"{entry['hot'] * 1e9:.4f} ns hot, {entry['cold'] * 1e9:.4f} ns cold, ratio {entry['ratio']:.4f}, "
              f"Liberty {entry['liberty'] * 1e9:.4f} ns")
    notes = [note]
    for name, entry in derates.items():
        text = ", ".join(f"{key} {value:.4f}" for key, value in entry.items())
        print(f"kit_cold_derate: derate of {name}: {text}")
        notes.append(f"derate of {name}: {text}")
    write(made, options.out, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
