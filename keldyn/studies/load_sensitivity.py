# Charge spread against load difference

import math
import multiprocessing
import re
import sys
import time
import tomllib
from pathlib import Path

from keldyn.characterize import maxcap, run, spice
from keldyn.characterize.cells import CELLS
from keldyn.studies import StudyError, inputs, signoff_sim, write_table
from keldyn.studies import parser as study_parser

GENERATOR = "keldyn.studies.load_sensitivity"
OUTPUT = Path(__file__).resolve().parents[2] / "lib" / "keldyn_load_sensitivity.csv"

N_CELLS = tuple(maxcap.RECEIVERS)
P_MUX = "kd_dyp_mux2_1"

# Spec rows whose maximum is the spread limit that each tolerance is taken from
LIMIT_ROWS = {"kd_dyn_inv_1": "n_charge_spread_inv", "kd_dyn_buf_1": "n_charge_spread_buf",
              "kd_dyn_mux2_1": "n_mux_charge_spread", P_MUX: "p_mux_charge_spread_skew_a"}

# Load added to one output of an N cell beyond the stated load (F)
PAIR_STEPS = (0.25e-15, 1e-15)

# Load added to one data pair of the P multiplexer in benches/pmux.sp (F)
DRIVER_STEPS = (1e-15, 6e-15)

# Check of method: the swing bench's charge per period and its rise per fF of cextra on both
# outputs, against this study's for the falling output alone. The held output sits at VDD, so its
# load should move the charge by little more than the runs' own error.
CHECK_CHARGE = 0.02
CHECK_SLOPE = 0.10

COLUMNS = ["corner", "cell", "check", "run", "difference_fF", "spread_fC", "base_fC", "sensitivity_fC_per_fF",
           "limit_fC", "tolerance_fF"]

METHOD = ("Q against Q_N: each N cell with its stated load (its P receiver and 2 fF on each output) draws from a "
          "supply of its own, integrated on 1 pF, and discharges Q in one period and Q_N in the next. The spread "
          "is the first period's charge less the second's, with extra load on one output. Drivers: benches/pmux.sp "
          "through signoff sim with cextra and pextra at 0 and askew or bskew on one data pair. The sensitivity is "
          "the change of the spread from equal loads over the load difference, and the tolerance is the limit over "
          "the sensitivity.")


def limits(path):
    """Spread limit of each studied cell in fC, the maximum of its spec row."""
    with open(path, "rb") as handle:
        rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    found = {}
    for cell, name in LIMIT_ROWS.items():
        value = rows.get(name, {}).get("max")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise StudyError(f"{path}: no positive max in spec row {name}")
        found[cell] = float(value)
    return found


def points():
    """(extra on Q, extra on Q_N) of each transient, equal loads first."""
    return [(0.0, 0.0)] + [(step, 0.0) for step in PAIR_STEPS] + [(0.0, step) for step in PAIR_STEPS]


def deck(cell, corner):
    """One run of transients, each with its extra loads, printing the charge of both periods in fC."""
    period = corner.tclk
    lines = maxcap.circuit(cell, corner, corner.temp, f"{cell.name} charge under unequal loads at {corner.name}")

    # Move the N cell onto a supply of its own, so that the P receiver's charge stays out
    dut = lines[3].split()
    if dut[0] != "xdut" or dut[-1] != cell.name or len(dut) != len(cell.ports) + 2:
        raise spice.SpiceError(f"{cell.name}: unexpected instance line {lines[3]!r}")
    dut[1 + cell.ports.index("VDD")] = "vdd_n"
    lines[3] = " ".join(dut)

    # Integrate its current on 1 pF, where 1 mV is 1 fC
    lines += ["vn vdd_n 0 {vdd}", "fn qn 0 vn 1", "cn qn 0 1p", "rn qn 0 1e12", ".ic v(qn)=0", ".control"]
    for index, (extra_q, extra_qn) in enumerate(points()):
        lines += [f"alter cxq = {extra_q:.6g}", f"alter cxqn = {extra_qn:.6g}",
                  f"tran 2p {7 * period:.6g} 0 20p"]
        for name, cycles in (("first", 4.5), ("second", 5.5), ("third", 6.5)):
            lines.append(f"meas tran {name} FIND v(qn) AT={cycles * period:.6g}")
        lines += ["let charge = (second - first) * 1e3", f"echo charge_q_{index} = $&charge",
                  "let charge = (third - second) * 1e3", f"echo charge_qn_{index} = $&charge", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def pair_runs(task):
    """Charge of each period at each point, for one N cell at one corner."""
    name, corner = task
    folder = run.worker["folder"]
    values = spice.printed(spice.run(deck(CELLS[name], corner), folder))
    found = []
    for index, (extra_q, extra_qn) in enumerate(points()):
        keys = (f"charge_q_{index}", f"charge_qn_{index}")
        if not set(keys) <= set(values):
            raise spice.SpiceError(f"{folder}: no charge printed for {name} at {corner.name}, point {index}")
        found.append({"extra_q": extra_q, "extra_qn": extra_qn, "charge_q": values[keys[0]],
                      "charge_qn": values[keys[1]]})
    print(f"load_sensitivity: {name} at {corner.name} done", flush=True)
    return {"cell": name, "corner": corner, "points": found}


def sensitivity(spread, base, difference):
    """Change of the spread per fF of load difference, in either sense.

    A change against the difference is taken at its size: at typical and fast the P multiplexer's
    spread moves by no more than the bench's noise with 1 fF, and a larger step gives its tolerance.
    """
    if difference == 0:
        raise StudyError("a run with no load difference")
    found = abs(spread - base) / abs(difference)
    if not found > 0:
        raise StudyError(f"the spread stays at {spread:.4f} fC with {difference:g} fF of load difference")
    return found


def row(corner, cell, check, label, difference, spread, base, limit):
    found = sensitivity(spread, base, difference)
    return {"corner": corner, "cell": cell, "check": check, "run": label, "difference_fF": difference,
            "spread_fC": spread, "base_fC": base, "sensitivity_fC_per_fF": found, "limit_fC": limit,
            "tolerance_fF": limit / found}


def pair_rows(result, limit):
    """One row for each load difference between Q and Q_N of one N cell at one corner."""
    first, *others = result["points"]
    base = first["charge_q"] - first["charge_qn"]
    made = []
    for point in others:
        difference = (point["extra_q"] - point["extra_qn"]) * 1e15
        output = "Q" if point["extra_q"] else "Q_N"
        label = f"own deck, {abs(difference):g} fF more on {output}"
        made.append(row(result["corner"].name, result["cell"], "pair", label, difference,
                        point["charge_q"] - point["charge_qn"], base, limit))
    return made


def simulate(config, bench, corners, conditions, workers, out):
    """Figures that signoff sim printed for each run, keyed by corner and conditions."""
    arguments = [config, bench, "--corner", ",".join(corner.name for corner in corners),
                 "--samples", "0", "-j", str(workers), "--out", str(out)]
    for name, values in conditions.items():
        arguments += ["--at", f"{name}={','.join(f'{value:g}' for value in values)}"]
    print(f"load_sensitivity: signoff sim {' '.join(arguments)}", flush=True)
    return printed_runs(signoff_sim(arguments).stdout, bench)


def printed_runs(text, bench):
    """Parse signoff sim's lines 'BENCH CORNER name=value ...: figure=value, ...'."""
    runs = {}
    for line in text.splitlines():
        match = re.match(rf"^{bench} (\S+)((?: [\w.]+=\S+)*): (.*)$", line)
        if not match:
            continue
        corner, at, figures = match.groups()
        conditions = tuple(sorted((name, float(value)) for name, value in
                                  (pair.split("=") for pair in at.split())))
        values = {}
        for item in figures.split(", "):
            name, _, value = item.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                continue
        runs[(corner, conditions)] = values
    if not runs:
        raise StudyError(f"signoff sim printed no run of {bench}")
    return runs


def figure(runs, corner, conditions, name):
    key = (corner, tuple(sorted(conditions.items())))
    if key not in runs or name not in runs[key]:
        raise StudyError(f"no {name} from signoff sim at {corner} {conditions}")
    return runs[key][name]


def driver_rows(runs, corners, limit):
    """One row for each load difference between the P multiplexer's data pairs at each corner."""
    made = []
    for corner in corners:
        fixed = {"cextra": 0.0, "pextra": 0.0}
        base = figure(runs, corner.name, fixed | {"askew": 0.0, "bskew": 0.0}, "p_spread")
        for skewed, other in (("askew", "bskew"), ("bskew", "askew")):
            for step in DRIVER_STEPS:
                spread = figure(runs, corner.name, fixed | {skewed: step, other: 0.0}, "p_spread")
                difference = step * 1e15 if skewed == "askew" else -step * 1e15
                label = f"signoff sim pmux {skewed}={step:g} {other}=0 cextra=0 pextra=0"
                made.append(row(corner.name, P_MUX, "drivers", label, difference, spread, base, limit))
    return made


def check_method(results, runs):
    """Compare the own decks' charge and its slope with the swing bench at every corner."""
    notes = []
    for result in results:
        name, corner = result["cell"], result["corner"]
        if name not in ("kd_dyn_inv_1", "kd_dyn_buf_1"):
            continue

        # The inverter's Q and the buffer's Q_N fall in the swing bench's A = 1 period
        output, bench_name = ("q", "inv_charge") if name == "kd_dyn_inv_1" else ("qn", "buf_charge")
        base = result["points"][0][f"charge_{output}"]
        loaded = next(point for point in result["points"] if point[f"extra_{output}"] == 1e-15)
        own_slope = loaded[f"charge_{output}"] - base
        bench_base = figure(runs, corner.name, {"cextra": 0.0}, bench_name)
        bench_slope = figure(runs, corner.name, {"cextra": 1e-15}, bench_name) - bench_base
        what = f"{name} at {corner.name}"
        if abs(base - bench_base) > CHECK_CHARGE * abs(bench_base):
            raise StudyError(f"{what}: charge {base:.3f} fC here, {bench_base:.3f} fC in the swing bench")
        if abs(own_slope - bench_slope) > CHECK_SLOPE * abs(bench_slope):
            raise StudyError(f"{what}: {own_slope:.4f} fC per fF here, {bench_slope:.4f} fC per fF in the swing bench")
        notes.append(f"{what} {base:.3f} and {bench_base:.3f} fC, {own_slope:.4f} and {bench_slope:.4f} fC per fF")
        print(f"load_sensitivity: check of method, {what}: charge {base:.3f} fC here and {bench_base:.3f} fC in "
              f"the swing bench, {own_slope:.4f} and {bench_slope:.4f} fC per fF", flush=True)
    return notes


FORMATS = {"difference_fF": ".3g", "spread_fC": ".4f", "base_fC": ".4f", "sensitivity_fC_per_fF": ".4f",
           "limit_fC": "g", "tolerance_fF": ".4f"}


def write(made, path, note):
    write_table(path, f"{GENERATOR}: charge spread per fF of load difference, and the tolerance that the spread "
                "limit gives", [METHOD, note], COLUMNS,
                [[format(entry[column], FORMATS.get(column, "")) for column in COLUMNS] for entry in made])


def main(arguments):
    parser = study_parser(GENERATOR, "build/study/load_sensitivity", OUTPUT, 3)
    options = parser.parse_args(arguments)

    # Check every input before any run
    corners = inputs(parser, options, set(N_CELLS) | {maxcap.RECEIVERS[name][0] for name in N_CELLS})
    work = Path(options.work)
    start = time.time()
    try:
        spread_limits = limits(options.limits)

        # Q against Q_N of each N cell, in own decks
        tasks = [(name, corner) for corner in corners for name in N_CELLS]
        print(f"load_sensitivity: {len(tasks)} ngspice runs of {len(points())} transients on {options.workers} "
              "workers", flush=True)
        with multiprocessing.Pool(options.workers, run.start_worker, (work / "pair", options.netlists)) as pool:
            results = pool.map(pair_runs, tasks, chunksize=1)
        made = [entry for result in results for entry in pair_rows(result, spread_limits[result["cell"]])]

        # The P multiplexer's two data pairs, in the pmux bench
        drivers = simulate(options.config, "pmux", corners, {"cextra": [0], "pextra": [0], "askew": [0, *DRIVER_STEPS],
                                                            "bskew": [0]}, options.workers, work / "pmux_a")
        drivers |= simulate(options.config, "pmux", corners, {"cextra": [0], "pextra": [0], "askew": [0],
                                                             "bskew": list(DRIVER_STEPS)}, options.workers,
                            work / "pmux_b")
        made += driver_rows(drivers, corners, spread_limits[P_MUX])

        # Check of method against the swing bench
        swing = simulate(options.config, "swing", corners, {"cextra": [0, 1e-15]}, options.workers, work / "swing")
        notes = check_method(results, swing)
    except (StudyError, spice.SpiceError) as failure:
        print(f"load_sensitivity: {failure}", file=sys.stderr)
        return 1
    print(f"load_sensitivity: runs took {time.time() - start:.0f} s")

    # Print the smallest tolerance of each cell, check and corner, and write every row
    for corner in corners:
        for cell, check in [(name, "pair") for name in N_CELLS] + [(P_MUX, "drivers")]:
            entries = [entry for entry in made if entry["corner"] == corner.name and entry["cell"] == cell
                       and entry["check"] == check]
            worst = min(entries, key=lambda entry: entry["tolerance_fF"])
            print(f"load_sensitivity: {cell} {check} at {corner.name}: {worst['sensitivity_fC_per_fF']:.4f} fC per fF "
                  f"({worst['run']}), tolerance {worst['tolerance_fF']:.4f} fF")
    note = ("Check of method, the own deck's charge and its rise per fF of load against the swing bench's with "
            "cextra at 0 and 1 fF. " + ". ".join(notes) + ".")
    if any(not math.isfinite(entry["tolerance_fF"]) for entry in made):
        print("load_sensitivity: a tolerance is not finite", file=sys.stderr)
        return 1
    write(made, options.out, note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
