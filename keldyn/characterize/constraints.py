# Setup and hold of the CMOS inputs, by bisection inside one ngspice run

import math

from keldyn.characterize import arcs, spice
from keldyn.characterize.cells import N_DROP, P_HIGH, P_LOW

SETTLE = 0.3e-9

# The lightest load of the tables: a held output sags, or a P output is pulled up, most when it carries least
LOAD = 1e-15

# A held output may sag this far below VDD, as the cells' levels allow
SAG = 0.05

# Added to the last working offset, a little more than the bisection's last step
MARGIN = 2e-12

# Window of each search: (offset that fails, offset that works). A multiplexer first discharges or
# charges the inner node of the selected pair, and a P stage evaluates slowly, so their inputs may
# still move well into evaluation; their setup window reaches to the end of evaluation
WINDOWS = {"setup_rising": (-0.3e-9, 0.5e-9), "hold_falling": (-0.5e-9, 0.3e-9)}

# Largest last step of a bisection
RESOLUTION = 1.6e-12


def wide(cell):
    return cell.kind == "p" or len(cell.pairs) > 1


def window(cell, kind, corner):
    if kind == "setup_rising" and wide(cell):
        return -corner.tclk / 2, WINDOWS[kind][1]
    return WINDOWS[kind]


def steps_for(cell, kind, corner):
    """Halvings that leave a step of RESOLUTION or less."""
    failing, working = window(cell, kind, corner)
    return math.ceil(math.log2((working - failing) / RESOLUTION))


def low_limit(corner):
    """Highest N low level at the end of evaluation, as the interface budget gives it."""
    return 0.30 if corner.process == "ss" else 0.40


def verdict(corner, kind="n"):
    """ngspice expression that is 1 when the held output kept its level and the other switched far enough."""
    if kind == "p":
        return f"(held <= {P_LOW:.6g}) & (final >= {P_HIGH:.6g})"
    return f"(held >= {corner.vdd - SAG:.6g}) & (final <= {low_limit(corner):.6g})"


def clock_edges(cell, kind, corner, clock, data):
    """Start of the rising and the falling CLK edge, placed so that every offset of the window fits."""
    if kind == "setup_rising":
        rise_start = SETTLE + data + window(cell, kind, corner)[1] - clock / 2
    else:
        rise_start = SETTLE
    return rise_start, rise_start + clock + corner.tclk / 2


def data_middle(kind, offset, rise_start, fall_start, clock):
    """Where the pair crosses 50 %: offset before the rising CLK edge for setup, after the falling one for hold."""
    if kind == "setup_rising":
        return rise_start + clock / 2 - offset
    return fall_start + clock / 2 + offset


def judged(cell, pair, kind, edge):
    """The output that must evaluate and the one that must hold, for the value the check protects."""
    value = int(edge == "rise") if kind == "setup_rising" else int(edge == "fall")
    evaluated = cell.switched(cell.selects.get(pair, {}) | {pair: value})
    held = next(output for output in cell.outputs if output != evaluated)
    return evaluated.lower(), held.lower()


def deck(cell, pair, kind, edge, corner, temp, clock, data, steps=None):
    """One run that checks both ends of the window and then bisects it; clock and data are edge times."""
    vdd = corner.vdd
    rise_start, fall_start = clock_edges(cell, kind, corner, clock, data)
    clock_mid = fall_start + clock / 2
    clock_low = fall_start + 0.9 * clock
    latest = data_middle(kind, window(cell, kind, corner)[1], rise_start, fall_start, clock) + data
    stop = max(clock_low, latest) + 0.2e-9
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    evaluated, held = judged(cell, pair, kind, edge)
    side = arcs.levels(cell, cell.selects.get(pair, {}), vdd)
    extreme = "MIN" if cell.kind == "n" else "MAX"
    true, complement = pair.lower(), f"{pair.lower()}_n"
    if kind == "setup_rising":
        start = f"{rise_start + clock / 2 - data / 2:.6g} - offset"
    else:
        start = f"{clock_mid - data / 2:.6g} + offset"

    lines = spice.bench(f"{cell.name} {pair} {kind} {edge} at {corner.name}, {temp} C", corner, temp, cell.name,
                        [port.lower() for port in cell.ports]) + [
        f"vclk clk 0 pwl(0 0 {rise_start:.6g} 0 {rise_start + clock:.6g} {vdd} {fall_start:.6g} {vdd} "
        f"{fall_start + clock:.6g} 0)",
        f"v{true} {true} 0 pwl(0 {old} 1 {old})",
        f"v{complement} {complement} 0 pwl(0 {vdd - old} 1 {vdd - old})",
    ]
    # Hold CMOS side pairs, and let driven pairs fall from the N high level as CLK rises, as N outputs do
    for pin, volts in side.items():
        high = vdd - N_DROP
        pair_of_pin = pin[:-2] if pin.endswith("_N") else pin
        if pair_of_pin in cell.driven and volts < high:
            source = f"pwl(0 {high:.6g} {rise_start:.6g} {high:.6g} {rise_start + clock:.6g} {volts:.6g})"
        else:
            source = f"{volts:.6g}"
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {source}")
    lines += [f"cq q 0 {LOAD}", f"cq_n q_n 0 {LOAD}", ".control"]

    # One trial with the pair's edge at the offset
    def trial():
        return [
            f"let start = {start}",
            f"let stop = start + {data:.6g}",
            f"alter @v{true}[pwl] = [ 0 {old} $&start {old} $&stop {new} ]",
            f"alter @v{complement}[pwl] = [ 0 {vdd - old} $&start {vdd - old} $&stop {vdd - new} ]",
            f"tran 2p {stop:.6g} 0 20p",
            f"meas tran held {extreme} v({held}) FROM={rise_start:.6g} TO={clock_low:.6g}",
            f"meas tran final FIND v({evaluated}) AT={clock_mid:.6g}",
            f"let verdict = {verdict(corner, cell.kind)}",
            "set works = $&verdict",
            "destroy all",
        ]

    lines += spice.bisection("offset", *window(cell, kind, corner), trial, steps or steps_for(cell, kind, corner))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def search(folder, cell, pair, kind, edge, corner, temp, clock, data, steps=None):
    """Least offset at which the cell still works, by bisection over the kind's window, with a margin."""
    printed = spice.run(deck(cell, pair, kind, edge, corner, temp, clock, data, steps), folder)
    end_failing, end_working, values = spice.bisected(printed, folder)
    ends = window(cell, kind, corner)
    if end_failing:
        raise spice.SpiceError(f"{cell.name} {pair} {kind} {edge}: works even at {ends[0] * 1e12:.0f} ps")
    if not end_working:
        raise spice.SpiceError(f"{cell.name} {pair} {kind} {edge}: fails even at {ends[1] * 1e12:.0f} ps")
    return values["result"] + MARGIN
