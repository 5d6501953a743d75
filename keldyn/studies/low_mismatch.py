# Mismatch of the N low level at the load limit

import csv
import multiprocessing
import statistics
import sys
import time
import tomllib
from pathlib import Path

from keldyn.characterize import maxcap, run, spice
from keldyn.characterize.cells import CELLS
from keldyn.studies import StudyError, inputs, signoff_sim, write_table
from keldyn.studies import parser as study_parser

GENERATOR = "keldyn.studies.low_mismatch"
STUDIED = tuple(maxcap.RECEIVERS)
OUTPUTS = ("Q", "Q_N")

# One ngspice run per sample, each with its own fixed seed
SEEDS = tuple(range(1, maxcap.STUDY_SAMPLES + 1))

# The two nominal loads for the slope lie this far either side of the edge
STEP = 1e-15

# Check of method: the sigma of one output against signoff's own draw on the swing bench. Two sets
# of 30 samples differ by about 19 % by chance, so a factor of 2 stands well beyond this factor
CHECKED = ("kd_dyn_inv_1", "Q", "slow_1p08V_125C", "swing.inv_q_low")
CHECK_FACTOR = 1.4

# Largest difference of the nominal level there between the two decks (V)
CHECK_LEVEL = 1e-3

METHOD = ("mismatch from the kit's mos_<process>_mismatch sections of cornerMOSlv.lib, drawn by ngspice "
          f"with .option seed=1 to {len(SEEDS)}, one run per seed, on the decks of keldyn.characterize.maxcap")

COLUMNS = ["corner", "temp", "cell", "output", "extra_fF", "edge_fF", "level_V", "samples", "mean_V", "sigma_mV",
           "slope_mV_per_fF", "margin_fF", "max_capacitance_fF"]


def sigma(values):
    """Sample standard deviation of the low levels, which must differ between seeds."""
    if len(values) != len(SEEDS):
        raise StudyError(f"{len(values)} samples, not {len(SEEDS)}")
    if len(set(values)) == 1:
        raise StudyError("every seed gave the same low level, so the mismatch models were not drawn")
    return statistics.stdev(values)


def rise(lower, upper):
    """Rise of a figure per farad of load between two nominal runs, each (load, value)."""
    (load_low, value_low), (load_high, value_high) = lower, upper
    if not load_high > load_low:
        raise StudyError(f"the loads {load_low * 1e15:.3f} and {load_high * 1e15:.3f} fF do not rise")
    return (value_high - value_low) / (load_high - load_low)


def slope(lower, upper):
    """Rise of the low level per farad of whole load between two nominal runs, each (load, level)."""
    found = rise(lower, upper)
    if not found > 0:
        raise StudyError(f"the low level falls by {-found * 1e-12:.3f} mV/fF as the load grows")
    return found


def compare(own, second, what, level=CHECK_LEVEL):
    """Fail when the study and the second simulation differ in sigma by more than CHECK_FACTOR, or in
    the nominal level by more than level (V)."""
    if not 1 / CHECK_FACTOR <= own["sigma"] / second["sigma"] <= CHECK_FACTOR:
        raise StudyError(f"{what}: sigma {own['sigma'] * 1e3:.3f} mV here, {second['sigma'] * 1e3:.3f} mV "
                         "from signoff sim")
    if not abs(own["level"] - second["level"]) <= level:
        raise StudyError(f"{what}: nominal level {own['level']:.4f} V here, {second['level']:.4f} V from signoff sim")
    return own["sigma"] / second["sigma"]


def figures(values, limits, figure, where=None):
    """Nominal value and sample sigma of a figure at one point, from signoff's values.csv and the limits.

    The rows of the figure without samples give the nominal value, those with samples the samples.
    Without where, every value of the figure must lie at one place, the run's only one.
    """
    with open(limits, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("figure") == figure]
    nominal_rows = {row["name"] for row in rows if "samples" not in row}
    sample_rows = {row["name"] for row in rows if "samples" in row}
    if not nominal_rows or not sample_rows:
        raise StudyError(f"{limits}: {figure} needs a row with samples and one without")
    nominal, samples = set(), {}
    anywhere = where is None
    if not Path(values).exists():
        raise StudyError(f"{values}: no values from signoff sim")
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if not {"row", "where", "value"} <= set(row):
                raise StudyError(f"{values}: no row, where and value columns")
            place, _, sample = row["where"].partition(" sample ")
            if row["row"] not in nominal_rows | sample_rows:
                continue
            where = place if where is None else where
            if place != where:
                if anywhere:
                    raise StudyError(f"{values}: {figure} at {place} and at {where}")
                continue
            try:
                value = float(row["value"])
            except ValueError as error:
                raise StudyError(f"{values}: {row['row']} at {row['where']} is {row['value']!r}") from error
            if row["row"] in nominal_rows and not sample:
                nominal.add(value)
            elif row["row"] in sample_rows and sample:
                samples[sample] = value
    if len(nominal) != 1:
        raise StudyError(f"{values}: {len(nominal)} nominal values of {figure} at {where}")
    return {"level": nominal.pop(), "sigma": sigma(list(samples.values()))}


def second(result, workers, work, config, limits):
    """The checked output's nominal level and sigma from signoff sim on the bench, at the study's load."""
    name, output, corner_name, figure = CHECKED
    extra = f"{result['found']['extra']:.6g}"
    out = Path(work) / "second"
    arguments = [config, figure.split(".")[0], "--corner", corner_name, "--at", f"cextra={extra}",
                 "--samples", str(len(SEEDS)), "-j", str(workers), "--out", str(out)]
    print(f"low_mismatch: check of method: signoff sim {' '.join(arguments)}", flush=True)
    done = signoff_sim(arguments)
    values = out / "spec" / "values.csv"
    if not values.exists():
        raise StudyError(f"signoff sim wrote no {values} ({done.returncode}): {done.stderr[-2000:]}")
    return figures(values, limits, figure, f"{corner_name} cextra={extra}")


def point(task):
    """Edge, nominal runs at it and either side of it, and the samples at it, for one cell at one corner."""
    name, corner = task
    folder = run.worker["folder"]
    cell = CELLS[name]
    temp = corner.temp
    found = maxcap.edge(folder, cell, corner, temp)
    extra = found["extra"]
    around = maxcap.low_levels(folder, cell, corner, temp, [extra - STEP, extra, extra + STEP])
    samples = [maxcap.low_levels(folder, cell, corner, temp, [extra], seed)[0] for seed in SEEDS]
    print(f"low_mismatch: {name} at {corner.name}: edge {found['edge'] * 1e15:.3f} fF, "
          f"{len(samples)} samples done", flush=True)
    return {"cell": name, "corner": corner, "found": found, "around": around, "samples": samples}


def rows(result):
    """Study rows of one cell and corner, one for each output."""
    corner, found = result["corner"], result["found"]
    lower, middle, upper = result["around"]
    made = []
    for output in OUTPUTS:
        levels = [sample[output] for sample in result["samples"]]
        spread = sigma(levels)
        rise = slope((lower["load"], lower[output]), (upper["load"], upper[output]))
        margin = maxcap.SIGMAS * spread / rise
        made.append({
            "corner": corner.name, "temp": corner.temp, "cell": result["cell"], "output": output,
            "extra_fF": found["extra"] * 1e15, "edge_fF": found["edge"] * 1e15, "level_V": middle[output],
            "samples": len(levels), "mean_V": statistics.mean(levels), "sigma_mV": spread * 1e3,
            "slope_mV_per_fF": rise * 1e-12, "margin_fF": margin * 1e15,
            "max_capacitance_fF": (found["edge"] - margin) * 1e15,
        })
    return made


FORMATS = {"temp": "g", "extra_fF": ".3f", "edge_fF": ".3f", "level_V": ".5f", "samples": "d", "mean_V": ".5f",
           "sigma_mV": ".4f", "slope_mV_per_fF": ".4f", "margin_fF": ".4f",
           "max_capacitance_fF": ".3f"}


def write(made, path, note):
    write_table(path, f"{GENERATOR}: low level of each N output at its load edge under mismatch", [METHOD, note],
                COLUMNS, [[format(row[column], FORMATS.get(column, "")) for column in COLUMNS] for row in made])


def samples(results, path):
    """Every sample's low levels, for a look at their spread."""
    lines = [f"# Generated by {GENERATOR}: low levels of each seed at the edge", "corner,cell,seed,Q_V,Q_N_V"]
    for result in results:
        for seed, sample in zip(SEEDS, result["samples"]):
            lines.append(f"{result['corner'].name},{result['cell']},{seed},{sample['Q']:.6f},{sample['Q_N']:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def main(arguments):
    parser = study_parser(GENERATOR, "build/study/low_mismatch", maxcap.STUDY, 3)
    parser.add_argument("cells", nargs="*", default=list(STUDIED))
    options = parser.parse_args(arguments)

    # Check every input before any run
    for name in options.cells:
        if name not in STUDIED:
            parser.error(f"{name} is not an N cell with a known P load; choose from {', '.join(STUDIED)}")
    corners = inputs(parser, options, set(options.cells) | {maxcap.RECEIVERS[name][0] for name in options.cells})

    # Run every cell at every corner, the checked one among them
    tasks = [(name, corner) for corner in corners for name in options.cells]
    if not any(name == CHECKED[0] and corner.name == CHECKED[2] for name, corner in tasks):
        parser.error(f"the check of method needs {CHECKED[0]} at {CHECKED[2]}")
    print(f"low_mismatch: {len(tasks)} points of {len(SEEDS) + 2} ngspice runs each on {options.workers} workers; "
          f"{METHOD}", flush=True)
    start = time.time()
    try:
        with multiprocessing.Pool(options.workers, run.start_worker, (options.work, options.netlists)) as pool:
            results = pool.map(point, tasks, chunksize=1)
        made = [row for result in results for row in rows(result)]
        print(f"low_mismatch: runs took {time.time() - start:.0f} s")

        # Check one sigma and its nominal level against signoff's draw on the bench
        name, output, corner_name, figure = CHECKED
        checked = next(result for result in results if result["cell"] == name and result["corner"].name == corner_name)
        row = next(row for row in made if row["cell"] == name and row["output"] == output and row["corner"] == corner_name)
        own = {"sigma": row["sigma_mV"] * 1e-3, "level": row["level_V"]}
        other = second(checked, options.workers, options.work, options.config, options.limits)
        compare(own, other, f"{name} {output} at {corner_name}")
    except (StudyError, spice.SpiceError) as failure:
        print(f"low_mismatch: {failure}", file=sys.stderr)
        return 1
    note = (f"check of method: {name} {output} at {corner_name}, sigma {own['sigma'] * 1e3:.3f} mV here and "
            f"{other['sigma'] * 1e3:.3f} mV from {figure} in signoff sim with --samples {len(SEEDS)}, nominal "
            f"{own['level']:.5f} V and {other['level']:.5f} V")
    print(f"low_mismatch: {note}")

    # Print and write the table
    for row in made:
        print(f"low_mismatch: {row['cell']} {row['output']} at {row['corner']}: edge {row['edge_fF']:.3f} fF, "
              f"sigma {row['sigma_mV']:.3f} mV, slope {row['slope_mV_per_fF']:.3f} mV/fF, "
              f"margin {row['margin_fF']:.3f} fF, max_capacitance {row['max_capacitance_fF']:.3f} fF")
    write(made, options.out, note)
    samples(results, Path(options.work) / "samples.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
