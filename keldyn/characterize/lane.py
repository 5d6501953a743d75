# Load limit of the N multiplexer in the 4:1 lane at the rating rule's clock

import math
from pathlib import Path

from keldyn.characterize import maxcap, spice

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "lane.sp"

# The N cell whose max_capacitance must also keep the lane, and the P cell that it drives there
LANES = {"kd_dyn_mux2_1": "kd_dyp_mux2_1"}

# A corner's rated clock is at most this share of the lane's fmax
RATING = 0.8

# Last step of the lane bench's fmax search, eight halvings of 200 MHz to 3.2 GHz. The edge is found
# one step above the rating rule's clock, so that the search reports at least that clock at any load
# within the edge
SEARCH = (200e6, 3.2e9, 8)
SEARCH_STEP = (SEARCH[1] - SEARCH[0]) / 2 ** SEARCH[2]

# Figures whose mismatch the lane study draws
STUDIED = ("lane_p_diff", "lane_n_low")

STUDY = ROOT / "lib" / "keldyn_lane_mismatch.csv"
STUDY_GENERATOR = "keldyn.studies.lane_mismatch"
STUDY_COLUMNS = ("corner", "temp", "cell", "figure", "extra_fF", "samples", "mean_V", "sigma_mV",
                 "slope_mV_per_fF")


def limits(corner):
    """Each figure that the lane bench judges a trial by, with its sense and limit, as its control does."""
    return {"lane_correct": ("min", 1.0), "lane_p_diff": ("min", 0.20), "lane_p_low": ("max", 0.05),
            "lane_n_low": ("max", corner.nlow), "lane_n_high": ("min", -0.05)}


def period(corner):
    """Clock period of the lane's edge: the rating rule's clock raised by the search's last step."""
    return 1 / (1 / (RATING * corner.tclk) + SEARCH_STEP)


def deck(corner, temp, extra, clock, seed=None):
    """The lane bench at one extra load on every N output and one clock period, for one trial."""
    bench = BENCH.read_text()
    if bench.count("$ROOT/") != 1:
        raise spice.SpiceError(f"{BENCH}: expected one path under $ROOT")
    _, body = bench.split("\n", 1)
    header = spice.header(corner, temp)
    drawn = "nominal"
    if seed is not None:
        header = maxcap.mismatch(header, corner, seed)
        drawn = f"mismatch seed {seed}"
    return "\n".join([
        f"* kd_dyn_mux2_1 lane at {corner.name}, {temp:g} C, {drawn}",
        header,
        ".include kd_dyn_mux2_1.spice",
        ".include kd_dyp_mux2_1.spice",
        f".param tclk={clock:.6g} nlow={corner.nlow:.6g} cextra={extra:.6g} search=0",
        body.replace("$ROOT/", f"{ROOT}/"),
    ])


def figures(printed, corner, where):
    """The judged figures of one trial from what the bench printed."""
    values = spice.printed(printed)
    missing = [name for name in limits(corner) if name not in values]
    if missing:
        raise spice.SpiceError(f"{where}: the lane bench printed no {', '.join(missing)}")
    return {name: values[name] for name in limits(corner)}


def inside(value, sense, limit):
    """Distance of a value inside a limit of the given sense, negative where it misses."""
    return value - limit if sense == "min" else limit - value


def headroom(values, corner):
    """Distance of each judged figure inside its limit, negative where it misses."""
    room = {}
    for name, (sense, limit) in limits(corner).items():
        if name not in values or not math.isfinite(values[name]):
            raise spice.SpiceError(f"no finite {name} to judge the lane by")
        room[name] = inside(values[name], sense, limit)
    return room


def passes(values, corner):
    return all(room >= 0 for room in headroom(values, corner).values())


def run(folder, corner, temp, extra, clock, seed=None):
    """Figures of one lane trial."""
    printed = spice.run(deck(corner, temp, extra, clock, seed), folder)
    return figures(printed, corner, f"{folder} at {extra * 1e15:.3f} fF")


def edge(folder, corner, temp, steps=maxcap.STEPS):
    """Largest extra load at which the nominal lane passes at the edge clock, and its figures there."""
    clock = period(corner)
    failing, working = maxcap.WINDOW[1], maxcap.WINDOW[0]
    if passes(run(folder, corner, temp, failing, clock), corner):
        raise spice.SpiceError(f"the lane passes at {corner.name} even with {failing * 1e15:.0f} fF more")
    kept = run(folder, corner, temp, working, clock)
    if not passes(kept, corner):
        raise spice.SpiceError(f"the lane misses at {corner.name} with the wire alone")
    for _ in range(steps):
        middle = (failing + working) / 2
        values = run(folder, corner, temp, middle, clock)
        if passes(values, corner):
            working, kept = middle, values
        else:
            failing = middle
    return {"extra": working, "figures": kept}


def confirm(folder, corner, temp, extra):
    """The edge at the study's extra load, where the lane passes there and not one step beyond, or None."""
    clock = period(corner)
    values = run(folder, corner, temp, extra, clock)
    if not passes(values, corner) or passes(run(folder, corner, temp, extra + maxcap.STEP_WIDTH, clock), corner):
        return None
    return {"extra": extra, "figures": values}


def figure_margin(sigma, slope, room):
    """Load to keep back so that a figure's samples clear its limit by 3 sigma about their mean: none
    where the mean's headroom at the edge already does, else the shortfall over the figure's slope
    toward its limit.

    The mean matters because each figure is the worst of eight cycles, both senses and both N
    multiplexers, so an offset in either direction moves it toward the limit.
    """
    shortfall = maxcap.SIGMAS * sigma - room
    if shortfall <= 0:
        return 0.0
    if not slope > 0:
        raise maxcap.StudyError(f"a slope of {slope:g} V/F toward the limit gives no margin")
    return shortfall / slope


def margin(cell, corner, temp, path=STUDY):
    """The lane's mismatch margin, the larger of its studied figures', with the study's edge load."""
    rows = maxcap.study_rows(path, STUDY_GENERATOR, STUDY_COLUMNS, "no lane study; run make lane_mismatch")
    kept = {}
    for name, entry in maxcap.study_entries(rows, path, cell, corner, temp, "figure", STUDIED).items():
        room = inside(maxcap.number(entry["row"], "mean_V", path), *limits(corner)[name])
        try:
            load = figure_margin(entry["sigma"], entry["slope"], room)
        except maxcap.StudyError as error:
            raise maxcap.StudyError(f"{path}: {name} at {corner.name}: {error}") from error
        kept[name] = {"margin": load, "figure": name, "study_extra": entry["study_extra"]}
    extras = {entry["study_extra"] for entry in kept.values()}
    if len(extras) != 1:
        raise maxcap.StudyError(f"{path}: the figures of {cell.name} at {corner.name} lie at different loads")
    return max(kept.values(), key=lambda entry: entry["margin"])


def limit(folder, cell, corner, temp, low, study=STUDY):
    """max_capacitance of an N multiplexer: the smaller of its low level's limit (low, from
    maxcap.search) and the lane's edge at the rating rule's clock less the lane's mismatch margin.

    The lane's whole load is its extra load plus the wire and P pin that the low-level search found.
    """
    kept = margin(cell, corner, temp, study)
    known = kept.pop("study_extra")
    found = confirm(folder, corner, temp, known) or edge(folder, corner, temp)
    if abs(found["extra"] - known) > maxcap.STEP_WIDTH:
        raise maxcap.StudyError(f"{cell.name} at {corner.name}: the lane's edge lies at {found['extra'] * 1e15:.3f} "
                                f"fF, the study's at {known * 1e15:.3f} fF; run make lane_mismatch")
    whole = found["extra"] + low["edge"] - low["extra"]
    lane = {"extra": found["extra"], "edge": whole, "margin": kept["margin"], "figure": kept["figure"],
            "capacitance": whole - kept["margin"], "figures": found["figures"]}
    return low | {"lane": lane, "capacitance": min(low["capacitance"], lane["capacitance"])}
