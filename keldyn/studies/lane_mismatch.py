# Mismatch of the lane at the N multiplexer's load edge

import multiprocessing
import statistics
import sys
import time
from pathlib import Path

from keldyn.characterize import lane, maxcap, run, spice
from keldyn.studies import StudyError, inputs, low_mismatch, signoff_sim, write_table
from keldyn.studies import parser as study_parser

GENERATOR = lane.STUDY_GENERATOR
SEEDS = low_mismatch.SEEDS

# The two nominal loads for the slopes lie this far either side of the edge
STEP = 1e-15

# Check of method: the sigma of one figure against signoff's own draw on the lane bench, within the
# factor that the low-level study allows, and its nominal value within this many volts. The two
# decks differ by under 1 mV at 6 fF
CHECKED = ("slow_1p08V_m40C", "lane.lane_p_diff")
CHECK_LEVEL = 2e-3

METHOD = ("mismatch from the kit's mos_<process>_mismatch sections of cornerMOSlv.lib, drawn by ngspice "
          f"with .option seed=1 to {len(SEEDS)}, one run per seed, on benches/lane.sp run by "
          "keldyn.characterize.lane, every N output at the edge load, at the rating rule's clock raised by the "
          "fmax search's last step")

COLUMNS = ["corner", "temp", "cell", "figure", "limit_V", "extra_fF", "clock_MHz", "value_V", "headroom_mV",
           "samples", "mean_V", "sigma_mV", "slope_mV_per_fF", "margin_fF"]


def toward(lower, upper, sense):
    """Approach of a figure to its limit per farad of load, from nominal runs at two loads, each (load, value)."""
    found = low_mismatch.rise(lower, upper)
    return -found if sense == "min" else found


def point(corner):
    """Edge, nominal runs at it and either side of it, and the samples at it, at one corner."""
    folder = run.worker["folder"]
    temp = corner.temp
    clock = lane.period(corner)
    found = lane.edge(folder, corner, temp)
    extra = found["extra"]
    around = [lane.run(folder, corner, temp, load, clock) for load in (extra - STEP, extra, extra + STEP)]
    samples = [lane.run(folder, corner, temp, extra, clock, seed) for seed in SEEDS]
    print(f"lane_mismatch: {corner.name}: edge {extra * 1e15:.3f} fF more at {1e-6 / clock:.2f} MHz, "
          f"{len(samples)} samples done", flush=True)
    return {"corner": corner, "extra": extra, "clock": clock, "around": around, "samples": samples}


def rows(result, cell=next(iter(lane.LANES))):
    """Study rows of one corner, one for each studied figure."""
    corner, extra = result["corner"], result["extra"]
    lower, middle, upper = result["around"]
    room = lane.headroom(middle, corner)
    made = []
    for name in lane.STUDIED:
        sense, limit = lane.limits(corner)[name]
        values = [sample[name] for sample in result["samples"]]
        spread = low_mismatch.sigma(values)
        mean = statistics.mean(values)
        slope = toward((extra - STEP, lower[name]), (extra + STEP, upper[name]), sense)
        try:
            margin = lane.figure_margin(spread, slope, lane.inside(mean, sense, limit))
        except maxcap.StudyError as error:
            raise StudyError(f"{name} at {corner.name}: {error}") from error
        made.append({
            "corner": corner.name, "temp": corner.temp, "cell": cell, "figure": name, "limit_V": limit,
            "extra_fF": extra * 1e15, "clock_MHz": 1e-6 / result["clock"], "value_V": middle[name],
            "headroom_mV": room[name] * 1e3, "samples": len(values), "mean_V": mean,
            "sigma_mV": spread * 1e3, "slope_mV_per_fF": slope * 1e-12, "margin_fF": margin * 1e15,
        })
    return made


def second(result, workers, work, config, limits):
    """The checked figure's nominal value and sigma from signoff sim on the lane bench at the study's point."""
    corner_name, figure = CHECKED
    out = Path(work) / "second"
    arguments = [config, figure.split(".")[0], "--corner", corner_name, "--at", f"cextra={result['extra']:.6g}",
                 "--at", "search=0", "--at", f"tclk={result['clock']:.6g}", "--samples", str(len(SEEDS)),
                 "-j", str(workers), "--out", str(out)]
    print(f"lane_mismatch: check of method: signoff sim {' '.join(arguments)}", flush=True)
    done = signoff_sim(arguments)
    values = out / "spec" / "values.csv"
    if not values.exists():
        raise StudyError(f"signoff sim wrote no {values} ({done.returncode}): {done.stderr[-2000:]}")
    return low_mismatch.figures(values, limits, figure)


FORMATS = {"temp": "g", "limit_V": ".3f", "extra_fF": ".3f", "clock_MHz": ".2f", "value_V": ".5f",
           "headroom_mV": ".3f", "samples": "d", "mean_V": ".5f", "sigma_mV": ".4f", "slope_mV_per_fF": ".4f",
           "margin_fF": ".4f"}


def write(made, path, note):
    write_table(path, f"{GENERATOR}: the lane's judged figures at the N multiplexer's load edge under mismatch",
                [METHOD, note], COLUMNS,
                [[format(row[column], FORMATS.get(column, "")) for column in COLUMNS] for row in made])


def samples(results, path):
    """Every sample's figures, for a look at their spread."""
    lines = [f"# Generated by {GENERATOR}: the lane's figures for each seed at the edge",
             "corner,seed," + ",".join(lane.STUDIED)]
    for result in results:
        for seed, sample in zip(SEEDS, result["samples"]):
            lines.append(f"{result['corner'].name},{seed}," + ",".join(f"{sample[name]:.6f}" for name in lane.STUDIED))
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def main(arguments):
    parser = study_parser(GENERATOR, "build/study/lane_mismatch", lane.STUDY, 4)
    options = parser.parse_args(arguments)

    # Check every input before any run
    corners = inputs(parser, options, {*lane.LANES, *lane.LANES.values()})
    if CHECKED[0] not in [corner.name for corner in corners]:
        parser.error(f"the check of method needs {CHECKED[0]}")

    # Run every corner, the checked one among them
    print(f"lane_mismatch: {len(corners)} corners of {len(SEEDS) + 2 * maxcap.STEPS} ngspice runs or fewer each "
          f"on {options.workers} workers; {METHOD}", flush=True)
    start = time.time()
    try:
        with multiprocessing.Pool(options.workers, run.start_worker, (options.work, options.netlists)) as pool:
            results = pool.map(point, corners, chunksize=1)
        made = [row for result in results for row in rows(result)]
        print(f"lane_mismatch: runs took {time.time() - start:.0f} s")

        # Check one sigma and its nominal value against signoff's draw on the bench
        corner_name, figure = CHECKED
        checked = next(result for result in results if result["corner"].name == corner_name)
        row = next(row for row in made if row["corner"] == corner_name and row["figure"] == figure.split(".")[1])
        own = {"sigma": row["sigma_mV"] * 1e-3, "level": row["value_V"]}
        other = second(checked, options.workers, options.work, options.config, options.limits)
        low_mismatch.compare(own, other, f"{figure} at {corner_name}", CHECK_LEVEL)
    except (StudyError, spice.SpiceError) as failure:
        print(f"lane_mismatch: {failure}", file=sys.stderr)
        return 1
    note = (f"check of method: {figure} at {corner_name}, sigma {own['sigma'] * 1e3:.3f} mV here and "
            f"{other['sigma'] * 1e3:.3f} mV in signoff sim with --samples {len(SEEDS)}, nominal "
            f"{own['level']:.5f} V and {other['level']:.5f} V")
    print(f"lane_mismatch: {note}")

    # Print and write the table
    for row in made:
        print(f"lane_mismatch: {row['figure']} at {row['corner']}: edge {row['extra_fF']:.3f} fF more, "
              f"nominal {row['value_V']:.4f} V, mean {row['mean_V']:.4f} V, sigma {row['sigma_mV']:.3f} mV, "
              f"slope {row['slope_mV_per_fF']:.3f} mV/fF, margin {row['margin_fF']:.3f} fF")
    write(made, options.out, note)
    samples(results, Path(options.work) / "samples.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
