# Setup and hold of the data inputs, by bisection inside one ngspice run

from keldyn.characterize import arcs, spice
from keldyn.characterize.cells import PORTS

SETTLE = 0.3e-9

# The lightest load of the tables: a held output sags most when it carries least
LOAD = 1e-15
STEPS = 9

# A held output may sag this far below VDD, as the cells' levels allow
SAG = 0.05

# Added to the last working offset, a little more than the bisection's last step
MARGIN = 2e-12

# Window of each search: (offset that fails, offset that works)
WINDOWS = {"setup_rising": (-0.3e-9, 0.5e-9), "hold_falling": (-0.5e-9, 0.3e-9)}


def low_limit(corner):
    """Highest N low level at the end of evaluation, as the interface budget gives it."""
    return 0.30 if corner.process == "ss" else 0.40


def verdict(corner):
    """ngspice expression that is 1 when the held output kept its level and the other fell far enough."""
    return f"(lowest >= {corner.vdd - SAG:.6g}) & (final <= {low_limit(corner):.6g})"


def clock_edges(kind, corner, clock_slew, data_slew):
    """Start of the rising and the falling CLK edge, placed so that every offset of the window fits."""
    clock, data = arcs.ramp(clock_slew), arcs.ramp(data_slew)
    if kind == "setup_rising":
        rise_start = SETTLE + data + WINDOWS[kind][1] - clock / 2
    else:
        rise_start = SETTLE
    return rise_start, rise_start + clock + corner.tclk / 2


def data_middle(kind, offset, rise_start, fall_start, clock):
    """Where A crosses 50 %: offset before the rising CLK edge for setup, after the falling one for hold."""
    if kind == "setup_rising":
        return rise_start + clock / 2 - offset
    return fall_start + clock / 2 + offset


def judged(cell, kind, edge):
    """The output that must evaluate and the one that must hold, for the data the check protects."""
    value = (edge == "rise") if kind == "setup_rising" else (edge == "fall")
    data = "A" if value else "A_N"
    evaluated = [output for output, pin in cell.inputs.items() if pin == data][0]
    held = [output for output in cell.inputs if output != evaluated][0]
    return evaluated.lower(), held.lower()


def deck(cell, kind, edge, corner, temp, clock_slew, data_slew, steps=STEPS):
    """One run that checks both ends of the window and then bisects it."""
    vdd = corner.vdd
    clock, data = arcs.ramp(clock_slew), arcs.ramp(data_slew)
    rise_start, fall_start = clock_edges(kind, corner, clock_slew, data_slew)
    clock_mid = fall_start + clock / 2
    clock_low = fall_start + 0.9 * clock
    stop = max(clock_low, data_middle(kind, WINDOWS[kind][1], rise_start, fall_start, clock) + data) + 0.2e-9
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    evaluated, held = judged(cell, kind, edge)
    nodes = [port.lower() for port in PORTS]
    if kind == "setup_rising":
        start = f"{rise_start + clock / 2 - data / 2:.6g} - offset"
    else:
        start = f"{clock_mid - data / 2:.6g} + offset"

    lines = spice.bench(f"{cell.name} {kind} {edge} at {corner.name}, {temp} C", corner, temp, cell.name,
                        nodes) + [
        f"vclk clk 0 pwl(0 0 {rise_start:.6g} 0 {rise_start + clock:.6g} {vdd} {fall_start:.6g} {vdd} "
        f"{fall_start + clock:.6g} 0)",
        f"va a 0 {old}",
        f"va_n a_n 0 {vdd - old}",
        f"cq q 0 {LOAD}",
        f"cq_n q_n 0 {LOAD}",
        ".control",
    ]

    # One trial with A's edge at the offset
    def trial():
        return [
            f"let start = {start}",
            f"let stop = start + {data:.6g}",
            f"alter @va[pwl] = [ 0 {old} $&start {old} $&stop {new} ]",
            f"alter @va_n[pwl] = [ 0 {vdd - old} $&start {vdd - old} $&stop {vdd - new} ]",
            f"tran 2p {stop:.6g} 0 20p",
            f"meas tran lowest MIN v({held}) FROM={rise_start:.6g} TO={clock_low:.6g}",
            f"meas tran final FIND v({evaluated}) AT={clock_mid:.6g}",
            f"let verdict = {verdict(corner)}",
            "set works = $&verdict",
            "destroy all",
        ]

    lines += spice.bisection("offset", *WINDOWS[kind], trial, steps)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def search(folder, cell, kind, edge, corner, temp, clock_slew, data_slew, steps=STEPS):
    """Least offset at which the cell still works, by bisection over the kind's window, with a margin."""
    printed = spice.run(deck(cell, kind, edge, corner, temp, clock_slew, data_slew, steps), folder)
    end_failing, end_working, values = spice.bisected(printed, folder)
    window = WINDOWS[kind]
    if end_failing:
        raise spice.SpiceError(f"{cell.name} {kind} {edge}: works even at {window[0] * 1e12:.0f} ps")
    if not end_working:
        raise spice.SpiceError(f"{cell.name} {kind} {edge}: fails even at {window[1] * 1e12:.0f} ps")
    return values["result"] + MARGIN
