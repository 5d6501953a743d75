# Largest output load at which the N low level still meets its limit

import csv
import math
from pathlib import Path

from keldyn.characterize import spice
from keldyn.characterize.arcs import levels
from keldyn.characterize.cells import CELLS
from keldyn.characterize.constraints import low_limit

EDGE = 20e-12
STEPS = 9

# Routed load beyond the stated one, searched between these (farads), and the width of the last step
WINDOW = (0.1e-15, 30e-15)
STEP_WIDTH = (WINDOW[1] - WINDOW[0]) / 2 ** STEPS

# 10 um of Metal2 on each N output
WIRE = 2e-15

# Stand-in load of a P output: one gate of a P-type input pair and 2 fF of wiring
STATED = """.subckt nload out vdd
XL vdd out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
CW out 0 2f
.ends"""

# The P cell whose A/A_N pair each N cell drives, and the nodes of its other pins. The P
# multiplexer selects A and its B pair rests high, as in the nmux bench.
RECEIVERS = {
    "kd_dyn_inv_1": ("kd_dyp_inv_1", {}),
    "kd_dyn_buf_1": ("kd_dyp_inv_1", {}),
    "kd_dyn_mux2_1": ("kd_dyp_mux2_1", {"B": "vdd", "B_N": "vdd", "S": "0", "S_N": "vdd"}),
}

# Mismatch of the low level at the edge, from keldyn.studies.low_mismatch
STUDY = Path(__file__).resolve().parents[2] / "lib" / "keldyn_low_mismatch.csv"
STUDY_GENERATOR = "keldyn.studies.low_mismatch"
STUDY_COLUMNS = ("corner", "temp", "cell", "output", "extra_fF", "samples", "sigma_mV", "slope_mV_per_fF")
STUDY_SAMPLES = 30
SIGMAS = 3


class StudyError(spice.SpiceError):
    pass


def verdict(corner):
    """ngspice expression that is 1 when both outputs fell to the corner's low limit."""
    return f"(q_low <= {low_limit(corner):.6g}) & (qn_low <= {low_limit(corner):.6g})"


def receiver(cell):
    """Lines that place the P cell on the N outputs, with its outputs on the stand-in load."""
    if cell.name not in RECEIVERS:
        raise spice.SpiceError(f"{cell.name}: no P cell is known to load its outputs")
    name, others = RECEIVERS[cell.name]
    nodes = {"A": "q", "A_N": "q_n", "CLK": "clk", "Q": "rq", "Q_N": "rq_n", "VDD": "vdd", "VSS": "vss"}
    nodes |= others
    return [
        f".include {name}.spice",
        STATED,
        f"xload {' '.join(nodes[port] for port in CELLS[name].ports)} {name}",
        "xlrq rq vdd nload",
        "xlrq_n rq_n vdd nload",
    ]


def mismatch(header, corner, seed):
    """A corner's header with the kit's mismatch models and a fixed seed."""
    plain = f" mos_{corner.process}\n"
    if (header + "\n").count(plain) != 1:
        raise spice.SpiceError(f"no mos_{corner.process} section in the header to draw mismatch from")
    return (header + "\n").replace(plain, f" mos_{corner.process}_mismatch\n") + f".option seed={seed}"


def circuit(cell, corner, temp, title, seed=None):
    """The cell under the swing bench's clock and data, with its stated load and an extra capacitor.

    The toggled pair discharges Q in the fourth evaluation, where Q is sampled, and Q_N in the fifth,
    where Q_N is. The other pairs hold the base vector.
    """
    vdd = corner.vdd
    period = corner.tclk
    nodes = [port.lower() if port not in ("Q", "Q_N") else f"{port.lower()}_pin" for port in cell.ports]
    values = cell.base()
    if cell.switched(values) != "Q":
        values[cell.toggle] = 1 - values[cell.toggle]
    toggle, toggle_n = cell.toggle.lower(), f"{cell.toggle.lower()}_n"
    fixed = {pin: volts for pin, volts in levels(cell, values, corner).items() if pin.lower() not in (toggle, toggle_n)}
    clock = f"pulse(0 {vdd} {period / 2:.6g} {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g})"
    rising = f"pulse(0 {vdd} {period / 4:.6g} {EDGE:.6g} {EDGE:.6g} {period - EDGE:.6g} {2 * period:.6g})"
    falling = f"pulse({vdd} 0 {period / 4:.6g} {EDGE:.6g} {EDGE:.6g} {period - EDGE:.6g} {2 * period:.6g})"
    lines = spice.bench(title, corner, temp, cell.name, nodes)
    if seed is not None:
        lines[1] = mismatch(lines[1], corner, seed)
    return lines + [
        f"vclk clk 0 {clock}",
        f"v{toggle} {toggle} 0 {rising if values[cell.toggle] else falling}",
        f"v{toggle_n} {toggle_n} 0 {falling if values[cell.toggle] else rising}",
    ] + [f"v{pin.lower()} {pin.lower()} 0 {volts:.6g}" for pin, volts in fixed.items()] + [
        "vmq q_pin q 0",
        "vmqn q_n_pin q_n 0",
        f"cwq q 0 {WIRE:.6g}",
        f"cwqn q_n 0 {WIRE:.6g}",
        "cxq q 0 1f",
        "cxqn q_n 0 1f",
    ] + receiver(cell)


def trial(corner):
    """Control lines of one run at the extra load in the vector extra."""
    period = corner.tclk
    q_end, qn_end = 5 * period - 10e-12, 6 * period - 10e-12
    return [
        "alter cxq = $&extra",
        "alter cxqn = $&extra",
        f"tran 2p {6 * period:.6g} 0 20p",
        f"meas tran q_low FIND v(q) AT={q_end:.6g}",
        f"meas tran qn_low FIND v(q_n) AT={qn_end:.6g}",
        f"meas tran q_charge INTEG i(vmq) FROM={4.5 * period:.6g} TO={q_end:.6g}",
        f"let verdict = {verdict(corner)}",
        "set works = $&verdict",
        "set load = $&q_charge",
        "set level = $&q_low",
        "set level_n = $&qn_low",
        "destroy all",
    ]


def deck(cell, corner, temp, steps=STEPS):
    """One run that checks the window's ends and bisects the extra load."""
    lines = circuit(cell, corner, temp, f"{cell.name} largest load at {corner.name}, {temp} C") + [".control"]
    lines += spice.bisection("extra", *reversed(WINDOW), lambda: trial(corner), steps)

    # The load at the last working point, as charge over swing
    lines += ["let extra = working"] + trial(corner)
    lines += ["echo charge = $load", "echo level = $level", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def levels_deck(cell, corner, temp, extras, seed=None):
    """One run for each extra load, printing both low levels and the charge into Q."""
    drawn = "nominal" if seed is None else f"mismatch seed {seed}"
    lines = circuit(cell, corner, temp, f"{cell.name} low levels at {corner.name}, {temp} C, {drawn}", seed)
    lines += [".control"]
    for index, extra in enumerate(extras):
        lines += [f"let extra = {extra:.6g}"] + trial(corner)
        lines += [f"echo q_low_{index} = $level", f"echo qn_low_{index} = $level_n",
                  f"echo charge_{index} = $load"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def low_levels(folder, cell, corner, temp, extras, seed=None):
    """Low levels of Q and Q_N (V) and the whole load as charge over swing (F) at each extra load."""
    values = spice.printed(spice.run(levels_deck(cell, corner, temp, extras, seed), folder))
    found = []
    for index, extra in enumerate(extras):
        names = (f"q_low_{index}", f"qn_low_{index}", f"charge_{index}")
        if not set(names) <= set(values):
            raise spice.SpiceError(f"{folder}: no low levels printed for {extra * 1e15:.3f} fF")
        level = values[names[0]]
        found.append({"Q": level, "Q_N": values[names[1]], "load": -values[names[2]] / (corner.vdd - level)})
    return found


def edge(folder, cell, corner, temp, steps=STEPS):
    """Largest extra load at which the nominal low levels meet the limit, and the whole load there."""
    printed = spice.run(deck(cell, corner, temp, steps), folder)
    end_failing, end_working, values = spice.bisected(printed, folder, ("result", "charge", "level"))
    if end_failing:
        raise spice.SpiceError(f"{cell.name}: meets the low level even with {WINDOW[1] * 1e15:.0f} fF more")
    if not end_working:
        raise spice.SpiceError(f"{cell.name}: misses the low level with the stated load alone")

    # The load discharged from VDD to the low level, so its charge flows back out of the pin
    capacitance = -values["charge"] / (corner.vdd - values["level"])
    return {"extra": values["result"], "edge": capacitance, "level": values["level"]}


def confirm(folder, cell, corner, temp, extra):
    """The edge at the study's extra load, where both low levels meet the limit there and not one step
    beyond it, or None."""
    inside, beyond = low_levels(folder, cell, corner, temp, [extra, extra + STEP_WIDTH])
    limit = low_limit(corner)
    if max(inside["Q"], inside["Q_N"]) > limit or max(beyond["Q"], beyond["Q_N"]) <= limit:
        return None
    return {"extra": extra, "edge": inside["load"], "level": inside["Q"]}


def number(row, column, path):
    try:
        value = float(row[column])
    except (TypeError, ValueError) as error:
        raise StudyError(f"{path}: {column} of {row.get('cell')} at {row.get('corner')} is {row[column]!r}") from error
    if not math.isfinite(value):
        raise StudyError(f"{path}: {column} of {row.get('cell')} at {row.get('corner')} is {value}")
    return value


def study_rows(path=STUDY, generator=STUDY_GENERATOR, columns=STUDY_COLUMNS, absent="no mismatch study; run make "
               "low_mismatch"):
    """Rows of a committed study, after checking its generator line and columns; absent is the message
    for a missing file."""
    path = Path(path)
    if not path.exists():
        raise StudyError(f"{path}: {absent}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(f"# Generated by {generator}"):
        raise StudyError(f"{path}: the first line does not name {generator}")
    rows = list(csv.DictReader(line for line in lines[1:] if not line.startswith("#")))
    if not rows:
        raise StudyError(f"{path}: no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise StudyError(f"{path}: no column {', '.join(missing)}")
    return rows


def study_entries(rows, path, cell, corner, temp, key, names):
    """The study rows of one cell at one corner, one for each of names in the key column, each with its
    row, sigma (V), slope (V/F) and extra load (F). A name that is missing or repeated, drawn fewer than
    STUDY_SAMPLES times or with no positive sigma fails."""
    found = {}
    for row in rows:
        if row["cell"] != cell.name or row["corner"] != corner.name or number(row, "temp", path) != temp:
            continue
        if row[key] in found:
            raise StudyError(f"{path}: two rows for {row[key]} of {cell.name} at {corner.name}")
        found[row[key]] = row
    entries = {}
    for name in names:
        if name not in found:
            raise StudyError(f"{path}: no entry for {name} of {cell.name} at {corner.name}, {temp:g} C")
        row = found[name]
        samples = number(row, "samples", path)
        sigma = number(row, "sigma_mV", path) * 1e-3
        slope = number(row, "slope_mV_per_fF", path) * 1e-3 / 1e-15
        if samples < STUDY_SAMPLES:
            raise StudyError(f"{path}: {name} of {cell.name} at {corner.name} has {samples:g} samples, "
                             f"not {STUDY_SAMPLES}")
        if not sigma > 0:
            raise StudyError(f"{path}: sigma of {name} of {cell.name} at {corner.name} is {sigma:g} V")
        entries[name] = {"row": row, "sigma": sigma, "slope": slope,
                         "study_extra": number(row, "extra_fF", path) * 1e-15}
    return entries


def margin(cell, corner, temp, path=STUDY):
    """Load to keep back from the edge for mismatch: 3 sigma over the slope, the larger of Q and Q_N."""
    outputs = {}
    for output, entry in study_entries(study_rows(path), path, cell, corner, temp, "output", ("Q", "Q_N")).items():
        sigma, slope = entry["sigma"], entry["slope"]
        if not slope > 0:
            raise StudyError(f"{path}: slope of {output} of {cell.name} at {corner.name} is {slope:g} V/F")
        outputs[output] = {"margin": SIGMAS * sigma / slope, "sigma": sigma, "slope": slope,
                           "study_extra": entry["study_extra"]}
    return max(outputs.values(), key=lambda entry: entry["margin"])


def search(folder, cell, corner, temp, steps=STEPS, study=STUDY):
    """Edge of the nominal low level, and max_capacitance: the whole load there less the mismatch margin.

    Loads are in farads, the level and sigma in volts and the slope in volts per farad.
    """
    kept = margin(cell, corner, temp, study)
    known = kept.pop("study_extra")

    # The study's edge, confirmed by two trials; a full search where they disagree, which must then
    # find the same edge, or the study is out of date
    found = confirm(folder, cell, corner, temp, known) or edge(folder, cell, corner, temp, steps)
    if abs(found["extra"] - known) > STEP_WIDTH:
        raise StudyError(f"{cell.name} at {corner.name}: the edge lies at {found['extra'] * 1e15:.3f} fF, the "
                         f"study's at {known * 1e15:.3f} fF; run make low_mismatch")
    capacitance = found["edge"] - kept["margin"]
    if not capacitance > 0:
        raise StudyError(f"{cell.name} at {corner.name}: the margin of {kept['margin'] * 1e15:.3f} fF "
                         f"takes the whole load of {found['edge'] * 1e15:.3f} fF")
    return found | kept | {"capacitance": capacitance}
