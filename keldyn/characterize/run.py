# Characterisation jobs, run in parallel with one folder a worker

import json
import multiprocessing
import os
import shutil
from pathlib import Path

from keldyn.characterize import arcs, constraints, lane, maxcap, pins, spice
from keldyn.characterize.cells import CELLS

# Edges of the grid as full 0 to VDD ramps; each library gives them as slews at its own thresholds,
# so the N and P tables use the same edges (0.01 to 0.3 ns between 45 % and 85 % of VDD)
RAMPS = [slew / arcs.N.span for slew in (0.01e-9, 0.03e-9, 0.07e-9, 0.15e-9, 0.3e-9)]

# Loads on each output. A P output at the slow corner and -40 C rises only 0.19 V with 8 fF and a
# 0.40 V N low level ahead of it, and 0.07 V with 20 fF
LOADS = {"n": [1e-15, 3e-15, 6e-15, 11e-15, 20e-15], "p": [1e-15, 2e-15, 3e-15, 5e-15, 8e-15]}

# Setup and hold grid: three CLK edges by every data edge, all searched in one run for each table
CLOCK_RAMPS = [RAMPS[0], RAMPS[2], RAMPS[4]]
DATA_RAMPS = RAMPS

worker = {}


def start_worker(root, netlists=None):
    """Give this worker its own run folder, holding a copy of each netlist when a folder of them is
    given."""
    identity = multiprocessing.current_process()._identity
    folder = spice.prepare(Path(root) / f"worker{identity[0] if identity else 0}")
    for name in CELLS if netlists is not None else ():
        source = Path(netlists) / f"{name}.spice"
        if source.exists():
            shutil.copy(source, folder / f"{name}.spice")
    worker["folder"] = folder


def job(task):
    """Run one deck and return its key with its results."""
    kind, cell_name, corner, temp, detail = task
    folder = worker["folder"]
    cell = CELLS[cell_name]
    if not (folder / f"{cell_name}.spice").exists():
        raise spice.SpiceError(f"no extracted netlist for {cell_name}")
    if kind == "arc":
        output, term, side, full, driver = detail
        values = cell.sides(cell.terms[output][term])[side]
        loads = LOADS[cell.kind]
        if cell.kind == "n":
            spice.run(arcs.deck(cell, output, values, corner, temp, full, loads), folder)
            return task, arcs.evaluate(folder, output, corner, full, loads)
        deck = arcs.p_deck(cell, output, cell.terms[output][term], values, corner, temp, full, loads, driver)
        printed = spice.run(deck, folder)
        spice.run(arcs.clock_deck(cell, output, cell.terms[output][term], values, corner, temp, full, loads), folder)
        return task, arcs.p_evaluate(folder, output, corner, full, loads, printed)
    if kind == "driver":
        output, term = detail
        if not (folder / f"{arcs.DRIVER}.spice").exists():
            raise spice.SpiceError(f"no extracted netlist for {arcs.DRIVER}, which drives the P data inputs")
        values = cell.sides(cell.terms[output][term])[0]
        deck = arcs.driver_deck(cell, output, cell.terms[output][term], values, corner, temp, RAMPS,
                                LOADS[cell.kind][0])
        return task, arcs.driver_loads(spice.run(deck, folder), cell, output, cell.terms[output][term], corner, RAMPS)
    if kind == "constraint":
        pair, check = detail
        return task, constraints.search(folder, cell, pair, check, corner, temp, CLOCK_RAMPS, DATA_RAMPS)
    if kind == "maxcap":
        found = maxcap.search(folder, cell, corner, temp)
        if cell_name in lane.LANES:
            found = lane.limit(folder, cell, corner, temp, found)
        return task, found
    if kind == "pins":
        printed = spice.run(pins.deck(cell, corner, temp), folder)
        return task, pins.evaluate(folder, printed, cell, corner)
    raise ValueError(f"unknown job {kind}")


def tasks(cells, corners):
    """Every run: one for each table of setup or hold, and one for each arc, side state and edge."""
    for corner in corners:
        for name in cells:
            cell = CELLS[name]
            yield ("pins", name, corner, corner.temp, None)
            if cell.kind == "n":
                yield ("maxcap", name, corner, corner.temp, None)
            for pair in cell.checked:
                for check in constraints.WINDOWS:
                    yield ("constraint", name, corner, corner.temp, (pair, check))
            for output, terms in cell.terms.items():
                for term, values in enumerate(terms):
                    if cell.kind == "p":
                        yield ("driver", name, corner, corner.temp, (output, term))
                        continue
                    for side in range(len(cell.sides(values))):
                        for full in RAMPS:
                            yield ("arc", name, corner, corner.temp, (output, term, side, full, None))


def p_arcs(drivers):
    """The P arc runs, each with the driver's load that its term and edge found."""
    for (name, corner, output, term), loads in drivers.items():
        cell = CELLS[name]
        for side in range(len(cell.sides(cell.terms[output][term]))):
            for full in RAMPS:
                yield ("arc", name, corner, corner.temp, (output, term, side, full, loads[full]))


def _plain(value):
    """Results with every key a string, for JSON."""
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if hasattr(value, "name"):
        return value.name
    return value


def timed(task):
    """A job with the processor seconds and the transients that its ngspice runs took."""
    before, count = os.times(), spice.transients
    result = job(task)
    after = os.times()
    spent = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    return result, (spent, spice.transients - count)


def run_all(cells, corners, netlists, root, workers):
    """Every job, with the results gathered by corner and cell, and the processor seconds of each.

    The P arcs wait for the driver loads of their terms, so they run as a second phase.
    """
    Path(root).mkdir(parents=True, exist_ok=True)
    results = {}
    seconds = {}
    drivers = {}
    with multiprocessing.Pool(workers, initializer=start_worker, initargs=(root, netlists)) as pool:
        def phases():
            # Longest runs first, so that no worker is left with them at the end
            yield sorted(tasks(cells, corners), key=lambda task: task[0] not in ("constraint", "maxcap", "driver"))
            yield list(p_arcs(drivers))

        for todo in phases():
            for done, ((task, value), spent) in enumerate(pool.imap_unordered(timed, todo), 1):
                kind, name, corner, temp, detail = task
                key = (name, corner.name, kind)
                previous = seconds.get(key, (0.0, 0, 0))
                seconds[key] = (previous[0] + spent[0], previous[1] + 1, previous[2] + spent[1])
                entry = results.setdefault(corner.name, {}).setdefault(name, {})
                if kind == "arc":
                    output, term, side, full, _ = detail
                    entry.setdefault("arcs", {}).setdefault((output, term), {}).setdefault(side, {})[full] = value
                elif kind == "driver":
                    drivers[(name, corner, *detail)] = value
                elif kind == "constraint":
                    pair, check = detail
                    entry.setdefault("constraints", {}).setdefault(pair, {})[check] = value
                elif kind == "maxcap":
                    entry["max_capacitance"] = value
                else:
                    entry["pins"] = value
                if done % 20 == 0 or done == len(todo):
                    print(f"characterise: {done} of {len(todo)} runs done", flush=True)
    (Path(root) / "results.json").write_text(json.dumps(_plain(results), indent=1))
    return results, seconds
