# Characterisation jobs, run in parallel with one folder a worker

import json
import multiprocessing
import shutil
from pathlib import Path

from keldyn.characterize import arcs, constraints, maxcap, pins, spice
from keldyn.characterize.cells import CELLS

# Edges of the grid as full 0 to VDD ramps; each library gives them as slews at its own thresholds,
# so the N and P tables use the same edges (0.01 to 0.3 ns between 45 % and 85 % of VDD)
RAMPS = [slew / arcs.N.span for slew in (0.01e-9, 0.03e-9, 0.07e-9, 0.15e-9, 0.3e-9)]

# Loads on each output. A P output at the slow corner and -40 C rises only 0.19 V with 8 fF and a
# 0.40 V N low level ahead of it, and 0.07 V with 20 fF
LOADS = {"n": [1e-15, 3e-15, 6e-15, 11e-15, 20e-15], "p": [1e-15, 2e-15, 3e-15, 5e-15, 8e-15]}

# Setup and hold grid: three CLK edges by every data edge
CLOCK_RAMPS = [RAMPS[0], RAMPS[2], RAMPS[4]]
DATA_RAMPS = RAMPS

_worker = {}


def _start(root, netlists):
    """Give this worker its own run folder, holding a copy of each netlist."""
    identity = multiprocessing.current_process()._identity
    folder = spice.prepare(Path(root) / f"worker{identity[0] if identity else 0}")
    for name in CELLS:
        source = Path(netlists) / f"{name}.spice"
        if source.exists():
            shutil.copy(source, folder / f"{name}.spice")
    _worker["folder"] = folder


def job(task):
    """Run one deck and return its key with its results."""
    kind, cell_name, corner, temp, detail = task
    folder = _worker["folder"]
    cell = CELLS[cell_name]
    if not (folder / f"{cell_name}.spice").exists():
        raise spice.SpiceError(f"no extracted netlist for {cell_name}")
    if kind == "arc":
        output, term, side, full = detail
        values = cell.sides(cell.terms[output][term])[side]
        loads = LOADS[cell.kind]
        if cell.kind == "n":
            spice.run(arcs.deck(cell, output, values, corner, temp, full, loads), folder)
            return task, arcs.evaluate(folder, output, corner, full, loads)
        if not (folder / f"{arcs.DRIVER}.spice").exists():
            raise spice.SpiceError(f"no extracted netlist for {arcs.DRIVER}, which drives the P data inputs")
        deck = arcs.p_deck(cell, output, cell.terms[output][term], values, corner, temp, full, loads)
        printed = spice.run(deck, folder)
        return task, arcs.p_evaluate(folder, output, corner, full, loads, printed)
    if kind == "constraint":
        pair, check, edge, clock, data = detail
        return task, constraints.search(folder, cell, pair, check, edge, corner, temp, clock, data)
    if kind == "maxcap":
        return task, maxcap.search(folder, cell, corner, temp)
    if kind == "pins":
        printed = spice.run(pins.deck(cell, corner, temp), folder)
        return task, pins.evaluate(folder, printed, cell, corner)
    raise ValueError(f"unknown job {kind}")


def tasks(cells, corners):
    for corner in corners:
        for temp in corner.temps:
            for name in cells:
                cell = CELLS[name]
                yield ("pins", name, corner, temp, None)
                if cell.kind == "n":
                    yield ("maxcap", name, corner, temp, None)
                for pair in cell.checked:
                    for check in constraints.WINDOWS:
                        for edge in ("rise", "fall"):
                            for clock in CLOCK_RAMPS:
                                for data in DATA_RAMPS:
                                    yield ("constraint", name, corner, temp, (pair, check, edge, clock, data))
                for output, terms in cell.terms.items():
                    for term, values in enumerate(terms):
                        for side in range(len(cell.sides(values))):
                            for full in RAMPS:
                                yield ("arc", name, corner, temp, (output, term, side, full))


def _plain(value):
    """Results with every key a string, for JSON."""
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if hasattr(value, "name"):
        return value.name
    return value


def run_all(cells, corners, netlists, root, workers):
    """Every job, with the results gathered by corner, temperature and cell."""
    Path(root).mkdir(parents=True, exist_ok=True)
    # Longest runs first, so that no worker is left with them at the end
    todo = sorted(tasks(cells, corners), key=lambda task: task[0] not in ("constraint", "maxcap"))
    results = {}
    with multiprocessing.Pool(workers, initializer=_start, initargs=(root, netlists)) as pool:
        for done, (task, value) in enumerate(pool.imap_unordered(job, todo), 1):
            kind, name, corner, temp, detail = task
            entry = results.setdefault(corner.name, {}).setdefault(temp, {}).setdefault(name, {})
            if kind == "arc":
                output, term, side, full = detail
                entry.setdefault("arcs", {}).setdefault((output, term), {}).setdefault(side, {})[full] = value
            elif kind == "constraint":
                pair, check, edge, clock, data = detail
                table = entry.setdefault("constraints", {}).setdefault(pair, {}).setdefault(check, {})
                table.setdefault(edge, {})[(clock, data)] = value
            elif kind == "maxcap":
                entry["max_capacitance"] = value
            else:
                entry["pins"] = value
            if done % 20 == 0 or done == len(todo):
                print(f"characterise: {done} of {len(todo)} runs done", flush=True)
    (Path(root) / "results.json").write_text(json.dumps(_plain(results), indent=1))
    return results
