# Characterisation jobs, run in parallel with one folder a worker

import json
import multiprocessing
import shutil
from pathlib import Path

from keldyn.characterize import arcs, constraints, maxcap, pins, spice
from keldyn.characterize.cells import CELLS

SLEWS = [0.01e-9, 0.03e-9, 0.07e-9, 0.15e-9, 0.3e-9]
LOADS = [1e-15, 3e-15, 6e-15, 11e-15, 20e-15]

# Setup and hold grid: three CLK slews by every data slew
CLOCK_SLEWS = [SLEWS[0], SLEWS[2], SLEWS[4]]
DATA_SLEWS = SLEWS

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
        output, slew = detail
        spice.run(arcs.deck(cell, output, corner, temp, slew, LOADS), folder)
        return task, arcs.evaluate(folder, cell, output, corner, slew, LOADS)
    if kind == "constraint":
        check, edge, clock_slew, data_slew = detail
        return task, constraints.search(folder, cell, check, edge, corner, temp, clock_slew, data_slew)
    if kind == "maxcap":
        return task, maxcap.search(folder, cell, corner, temp)
    if kind == "pins":
        printed = spice.run(pins.deck(cell, corner, temp), folder)
        return task, pins.evaluate(folder, printed, corner)
    raise ValueError(f"unknown job {kind}")


def tasks(cells, corners):
    for corner in corners:
        for temp in corner.temps:
            for name in cells:
                yield ("pins", name, corner, temp, None)
                yield ("maxcap", name, corner, temp, None)
                for check in constraints.WINDOWS:
                    for edge in ("rise", "fall"):
                        for clock_slew in CLOCK_SLEWS:
                            for data_slew in DATA_SLEWS:
                                yield ("constraint", name, corner, temp, (check, edge, clock_slew, data_slew))
                for output in CELLS[name].inputs:
                    for slew in SLEWS:
                        yield ("arc", name, corner, temp, (output, slew))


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
                output, slew = detail
                entry.setdefault("arcs", {}).setdefault(output, {})[slew] = value
            elif kind == "constraint":
                check, edge, clock_slew, data_slew = detail
                table = entry.setdefault("constraints", {}).setdefault(check, {}).setdefault(edge, {})
                table[(clock_slew, data_slew)] = value
            elif kind == "maxcap":
                entry["max_capacitance"] = value
            else:
                entry["pins"] = value
            if done % 20 == 0 or done == len(todo):
                print(f"characterise: {done} of {len(todo)} runs done", flush=True)
    (Path(root) / "results.json").write_text(json.dumps(_plain(results), indent=1))
    return results
