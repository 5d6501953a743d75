# Timing arcs of the N-type and P-type cells

from dataclasses import dataclass

from keldyn.characterize import measure, spice
from keldyn.characterize.cells import N_DROP


@dataclass(frozen=True)
class Thresholds:
    """A library's thresholds in share of VDD."""
    input: float
    output: float
    slew_low: float
    slew_high: float

    @property
    def span(self):
        return self.slew_high - self.slew_low


# N outputs fall only to 0.17 to 0.33 V and P outputs rise only by 0.2 V or more at the heaviest P
# load, so each library measures inside its own swing. The P input threshold is the N output one,
# where an N arrival time is taken
N = Thresholds(0.50, 0.50, 0.45, 0.85)
P = Thresholds(0.50, 0.06, 0.02, 0.10)

SETTLE = 0.5e-9
EVALUATE = 2.0e-9

# An N run ends this long after CLK falls: the precharge charge is then within 2 % of its value after
# 2 ns, and no delay or slew moves (probe at slow and -40 C)
AFTER = 1.0e-9

# P data runs: the driver evaluates after the rising CLK edge, and its output stays low.
# The first evaluation is longer at the slow corners, where a P multiplexer takes over 1 ns to rise
# from an N input that falls slowly to the N low limit
DATA_AFTER = 0.5e-9
DATA_EVALUATE = {"ss": 3.0e-9}
PRECHARGE = 0.6e-9
P_AFTER = 0.6e-9

SIGNALS = ["clk", "q", "q_n", "i_vdd"]

# Longest time step of an N run. The error control sets the step near the edges; against a step of
# a tenth of the edge (5 ps at most) no delay, slew or charge moved by more than 0.8 % (typical probe)
N_STEP = 25e-12


def levels(cell, values, corner):
    """Input volts of a vector: CMOS pairs full swing, driven pairs at the corner's N levels (None both high)."""
    vdd = corner.vdd
    volts = {}
    for pair, value in values.items():
        if pair in cell.driven:
            high, low = vdd - N_DROP, corner.nlow
            volts[pair] = low if value == 0 else high
            volts[f"{pair}_N"] = low if value == 1 else high
        else:
            volts[pair] = value * vdd
            volts[f"{pair}_N"] = (1 - value) * vdd
    return volts


def clock(vdd, full, edges):
    """PWL of CLK from rising and falling edge starts, alternately."""
    points = ["0 0"]
    level = 0.0
    for start in edges:
        points += [f"{start:.6g} {level:.6g}", f"{start + full:.6g} {vdd - level:.6g}"]
        level = vdd - level
    return f"pwl({' '.join(points)})"


def record_loads(loads, stop, full, names):
    """Control lines of one transient for each load on both outputs."""
    lines = [".control", "set wr_singlescale"]
    for index, load in enumerate(loads):
        lines += [f"alter cq = {load}", f"alter cq_n = {load}"]
        lines += spice.record(f"tran {N_STEP} {stop} 0 {N_STEP}", f"load{index}.txt", names, [("i_vdd", "vvdd")])
    return lines + ["quit", ".endc", ".end", ""]


# N-type: CLK rising evaluates, CLK falling precharges

def edges(full):
    """Start of the rising and the falling CLK edge, and the end of an N run."""
    rise = SETTLE
    fall = rise + full + EVALUATE
    return rise, fall, fall + full + AFTER


def deck(cell, output, values, corner, temp, full, loads):
    """One N run per load: precharge, evaluation under values, precharge again."""
    rise, fall, stop = edges(full)
    title = f"{cell.name} CLK to {output} at {corner.name}, {temp} C, edge {full * 1e12:.1f} ps"
    lines = spice.bench(title, corner, temp, cell.name, [port.lower() for port in cell.ports])
    lines += [f"v{pin.lower()} {pin.lower()} 0 {volts}" for pin, volts in levels(cell, values, corner).items()]
    lines += [f"vclk clk 0 {clock(corner.vdd, full, [rise, fall])}", "cq q 0 1f", "cq_n q_n 0 1f"]
    return "\n".join(lines + record_loads(loads, stop, full, ["v(clk)", "v(q)", "v(q_n)", "i_vdd"]))


def evaluate(folder, output, corner, full, loads):
    """Delays, slews, low level and supply charge of each N run, in loads' order."""
    vdd = corner.vdd
    rise, fall, stop = edges(full)
    results = []
    for index, load in enumerate(loads):
        wave = spice.read_table(folder / f"load{index}.txt", SIGNALS)
        time, clk, out = wave["time"], wave["clk"], wave[output.lower()]
        if time[-1] < stop * (1 - 1e-6):
            raise measure.MeasureError(f"{folder}: run {index} ended at {time[-1]:.4g} s")
        clk_rise = measure.crossing(time, clk, N.input * vdd, +1)
        clk_fall = measure.crossing(time, clk, N.input * vdd, -1, after=clk_rise)
        out_fall = measure.crossing(time, out, N.output * vdd, -1, after=clk_rise)
        out_rise = measure.crossing(time, out, N.output * vdd, +1, after=clk_fall)
        high_fall = measure.crossing(time, out, N.slew_high * vdd, -1, after=rise)
        low_fall = measure.crossing(time, out, N.slew_low * vdd, -1, after=high_fall)
        low_rise = measure.crossing(time, out, N.slew_low * vdd, +1, after=clk_fall)
        high_rise = measure.crossing(time, out, N.slew_high * vdd, +1, after=low_rise)
        results.append({
            "load": load,
            "fall_delay": out_fall - clk_rise,
            "fall_slew": low_fall - high_fall,
            "rise_delay": out_rise - clk_fall,
            "rise_slew": high_rise - low_rise,
            "low": measure.value_at(time, out, fall),
            "charge_evaluate": measure.integral(time, wave["i_vdd"], rise, fall),
            "charge_precharge": measure.integral(time, wave["i_vdd"], fall, time[-1]),
        })
    return results


# P-type: a data pin falling evaluates, CLK falling pre-discharges, and CLK rising evaluates where
# the data pin is low already

# The N inverter that drives a P data pair, the range of its extra load (F), the range of the wire
# resistance between it and the P pins (ohm) and the two loads that start the search for the first
# table slew. A search stops within SLEW_TOLERANCE of the slew or after DRIVER_STEPS more runs, and
# the load limit is found in LIMIT_STEPS halvings
DRIVER = "kd_dyn_inv_1"
DRIVER_LOADS = (0.01e-15, 40e-15)
DRIVER_WIRES = (1e-3, 1e6)
DRIVER_START = (2e-15, 12e-15)
DRIVER_STEPS = 8
LIMIT_STEPS = 9
SLEW_TOLERANCE = 0.02
SEARCH_AFTER = 1.5e-9

# The P pins leave the driver this long before the first evaluation ends, through switches of this
# on resistance that close in this time
HANDOVER = 0.3e-9
HANDOVER_ON = 1.0
HANDOVER_EDGE = 10e-12

# Longest time step of a P run. The runs last 4 to 8 ns, and the step is left to the error control
# near the edges; against a 10 ps step no delay, slew or charge moved by more than 0.7 % (typical probe)
P_STEP = 40e-12


def p_edges(full, corner):
    """CLK edges of a P data run, the start of the driver's CLK edge, and the end."""
    rise = SETTLE
    drive = rise + full + DATA_AFTER
    fall = drive + full + DATA_EVALUATE.get(corner.process, EVALUATE)
    return (rise, fall), drive, fall + full + PRECHARGE


def clock_edges(full):
    """CLK edges of a P clock run, which starts from the DC point of precharge, and its end."""
    rise = SETTLE
    fall = rise + full + EVALUATE
    return (rise, fall), fall + full + P_AFTER


def p_circuit(cell, output, term, values, corner, temp, full, load, title, handover=None):
    """The P cell with the term's driven pair on the outputs of an N inverter, and the CLK edges of a run.

    The driver's CLK edge is that of the table point. It evaluates in the first cycle, and its output
    stays low. Its extra load sits on its outputs (drv_o and drv_o_n), and a wire resistance joins
    them to the P pins (drv_q and drv_q_n). At the handover time switches part the pins from the
    driver and hold them at the configured N levels (nlow and VDD - 0.05 V), as signoff drives them,
    for the pre-discharge; with no handover the driver keeps them.
    """
    vdd = corner.vdd
    clocks, drive, _ = p_edges(full, corner)
    pin, _ = cell.falling(term)
    pair = pin[:-2] if pin.endswith("_N") else pin
    partner = pair if pin != pair else f"{pair}_N"
    nodes = {name: name.lower() for name in cell.ports}
    nodes |= {pin: "drv_q", partner: "drv_q_n"}
    switch = 1.0 if handover is None else handover
    lines = spice.bench(title, corner, temp, cell.name, [nodes[name] for name in cell.ports])
    lines += [f".include {DRIVER}.spice", f"xdrv vdd 0 clk_n drv_o drv_o_n vdd vss {DRIVER}",
              "cdrv drv_o 0 1f", "cdrv_n drv_o_n 0 1f",
              f"rdrv drv_o drv_m {DRIVER_WIRES[0]:g}", f"rdrv_n drv_o_n drv_m_n {DRIVER_WIRES[0]:g}",
              f".model handover sw vt=0.5 vh=0.1 ron={HANDOVER_ON:g} roff=1e12",
              f"vjoin join 0 pwl(0 1 {switch:.6g} 1 {switch + HANDOVER_EDGE:.6g} 0)",
              f"vhold hold 0 pwl(0 0 {switch:.6g} 0 {switch + HANDOVER_EDGE:.6g} 1)",
              "sjoin drv_m drv_q join 0 handover", "sjoin_n drv_m_n drv_q_n join 0 handover",
              f"vlow low 0 {corner.nlow:.6g}", f"vhigh high 0 {vdd - N_DROP:.6g}",
              "shold drv_q low hold 0 handover", "shold_n drv_q_n high hold 0 handover"]
    for name, level in levels(cell, {key: value for key, value in values.items() if key != pair}, corner).items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {level:.6g}")
    return lines + [f"vclk clk 0 {clock(vdd, full, clocks)}", f"vclk_n clk_n 0 {clock(vdd, full, [drive])}",
                    f"cq q 0 {load}", f"cq_n q_n 0 {load}", ".control", "set wr_singlescale"]


def slew_at(variable, result, wire, vdd, search_stop, target):
    """Lines that run the search transient at exp(variable), a load or a wire, and leave slew - target."""
    element = "rdrv" if wire else "cdrv"
    return [f"let k_value = exp({variable})", f"alter {element} = $&k_value", f"alter {element}_n = $&k_value",
            f"tran {P_STEP} {search_stop:.6g} 0 {P_STEP}",
            f"meas tran drv_end FIND v(drv_q) AT={search_stop - 1e-12:.6g}",
            f"set k_text = {SEARCH_AFTER:.6g}",
            f"if $&drv_end lt {N.slew_low * vdd:.6g}",
            f"meas tran drv_high WHEN v(drv_q)={N.slew_high * vdd:.6g} FALL=1",
            f"meas tran drv_low WHEN v(drv_q)={N.slew_low * vdd:.6g} FALL=1",
            "let k_now = drv_low - drv_high", "set k_text = $&k_now",
            "end", "destroy all", f"let {result} = $k_text - {target:.6g}",
            f"if abs({result}) lt abs(k_best_gap)", f"let k_best = {variable}", f"let k_best_gap = {result}",
            "end"]


def slew_search(first, second, floor, ceiling, wire, vdd, search_stop, target):
    """Lines of one bracketed search between two first values (ngspice expressions of their logs)."""
    def run(variable, result):
        return slew_at(variable, result, wire, vdd, search_stop, target)

    found = ["let k_best = 0", "let k_best_gap = 1", "let k_pinned = 0", f"let k_a = {first}"]
    found += run("k_a", "k_fa") + [f"let k_b = {second}"] + run("k_b", "k_fb")

    # Widen the bracket to an end of the range where both first values lie on one side
    found += ["if k_fa gt 0", "let k_b = k_a", "let k_fb = k_fa", f"let k_a = {floor}"]
    found += run("k_a", "k_fa") + ["if k_fa gt 0", "let k_pinned = 1", "end", "end"]
    found += ["if k_fb lt 0", "let k_a = k_b", "let k_fa = k_fb", f"let k_b = {ceiling}"]
    found += run("k_b", "k_fb") + ["if k_fb lt 0", "let k_pinned = 1", "end", "end"]

    found += ["let k_step = 0", "let k_side = 0",
              f"while (k_step lt {DRIVER_STEPS}) & (k_pinned lt 0.5) & "
              f"(abs(k_best_gap) gt {SLEW_TOLERANCE * target:.6g})",
              "let k_x = (k_a * k_fb - k_b * k_fa) / (k_fb - k_fa)",
              "if k_side eq 0", "let k_x = (k_a + k_b) / 2", "end"] + run("k_x", "k_fx")
    found += ["let k_bisected = (k_side eq 0)",
              "if k_fx gt 0", "let k_b = k_x", "let k_fb = k_fx", "if k_side gt 0.5", "let k_fa = k_fa / 2",
              "end", "let k_side = 1", "else", "let k_a = k_x", "let k_fa = k_fx", "if k_side lt -0.5",
              "let k_fb = k_fb / 2", "end", "let k_side = -1", "end",
              "if k_bisected lt 0.5", "let k_side = 0", "end", "let k_step = k_step + 1", "end"]
    return found


def driver_deck(cell, output, term, values, corner, temp, ramps, load):
    """One run that finds, for each table edge, the driver's extra load and wire that give the table's slew.

    The N output at the P pin must fall with the table's slew at the N thresholds, as OpenSTA carries
    an N output into the P library, and end at or below the corner's N low limit, as a driver within
    its max_capacitance does. The run first finds the largest extra load at which the driver's output
    is still at that limit half the rated period after its CLK edge. A slew that this load reaches
    comes from a smaller load alone; a slower one keeps that load and comes from a wire resistance
    between the driver and the P pins. Each search works in log space by bisection and false position
    in turn, inside a bracket made from two first values. An output that never reaches 45 % counts as
    slow as the whole search time, and where even the lightest load is too slow, as at the smallest
    slew at slow, that load stands. The P outputs carry the lightest load of the tables.
    """
    vdd = corner.vdd
    pin, _ = cell.falling(term)
    title = f"{cell.name} driver of {pin} for {output} at {corner.name}, {temp} C"
    lines = p_circuit(cell, output, term, values, corner, temp, ramps[0], load, title)
    lowest, highest = DRIVER_LOADS
    shortest, longest = DRIVER_WIRES

    # The load limit: halvings in log space of the load at which the driver ends an evaluation of half
    # the rated period at the limit
    _, drive, _ = p_edges(ramps[0], corner)
    end = drive + ramps[0] + corner.tclk / 2
    lines += [f"let k_low = ln({lowest:.6g})", f"let k_high = ln({highest:.6g})", f"repeat {LIMIT_STEPS}",
              "let k_load = exp((k_low + k_high) / 2)", "alter cdrv = $&k_load", "alter cdrv_n = $&k_load",
              f"tran {P_STEP} {end:.6g} 0 {P_STEP}", f"meas tran drv_end FIND v(drv_o) AT={end - 10e-12:.6g}",
              "set k_text = $&drv_end", "destroy all", f"let k_within = $k_text le {corner.nlow:.6g}",
              "if k_within gt 0.5", "let k_low = ln(k_load)", "else", "let k_high = ln(k_load)", "end", "end",
              "let k_limit = exp(k_low)", "echo load_limit = $&k_limit"]

    for index, full in enumerate(ramps):
        clocks, drive, _ = p_edges(full, corner)
        timing = (vdd, drive + full + SEARCH_AFTER, full * N.span)
        lines.append(f"alter @vclk[pwl] = [ {clock(vdd, full, clocks)[4:-1]} ]")
        lines.append(f"alter @vclk_n[pwl] = [ {clock(vdd, full, [drive])[4:-1]} ]")

        # The slew at the load limit decides whether a load or a wire sets it
        lines += ["let k_best = 0", "let k_best_gap = 1", "let k_top = ln(k_limit)"]
        lines += slew_at("k_top", "k_ftop", False, *timing)
        lines += ["if k_ftop ge 0"]
        if index == 0:
            starts = [f"ln({DRIVER_START[0]:.6g})", f"ln({DRIVER_START[1]:.6g})"]
        else:
            floor = DRIVER_START[0] / 2
            lines.append(f"let k_found = (k_found gt {floor:.6g}) * k_found + (k_found le {floor:.6g}) * {floor:.6g}")
            starts = ["ln(k_found)", "ln(4 * k_found)"]
        lines += [f"let k_first = {starts[0]}", f"let k_second = {starts[1]}",
                  "if k_second gt k_top", "let k_second = k_top", "end",
                  "if k_first ge k_second", "let k_first = k_second - 1", "end"]
        lines += slew_search("k_first", "k_second", f"ln({lowest:.6g})", "k_top", False, *timing)
        lines += ["let k_found = exp(k_best)", f"let k_wire = {shortest:g}", "else",
                  "alter cdrv = $&k_limit", "alter cdrv_n = $&k_limit"]
        lines += slew_search("ln(100)", "ln(3000)", f"ln({shortest * 1e3:g})", f"ln({longest:g})", True, *timing)
        lines += ["let k_found = k_limit", "let k_wire = exp(k_best)",
                  f"alter rdrv = {shortest:g}", f"alter rdrv_n = {shortest:g}", "end"]
        lines += [f"let k_slew = k_best_gap + {full * N.span:.6g}",
                  f"echo driver {index} = $&k_found $&k_wire $&k_slew $&k_pinned"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def driver_loads(printed, cell, output, term, corner, ramps):
    """The driver's load and wire for each edge from a run's output; a slew missed by more than the search
    allows stops it. A load pinned at the lightest end stands for a slew that the driver cannot make, as at slow.
    """
    pin, _ = cell.falling(term)
    where = f"{cell.name} driver of {pin} at {corner.name}"
    found = {}
    for line in printed.splitlines():
        words = line.split()
        if len(words) == 7 and words[0] == "driver" and words[2] == "=":
            try:
                found[int(words[1])] = tuple(float(word) for word in words[3:])
            except ValueError as error:
                raise spice.SpiceError(f"{where}: unreadable result {line!r}") from error
    choices = {}
    for index, full in enumerate(ramps):
        if index not in found:
            raise spice.SpiceError(f"{where}: no load for the edge of {full * 1e12:.0f} ps")
        load, wire, slew, _ = found[index]
        target = full * N.span
        lightest = load <= DRIVER_LOADS[0] * 1.001 and slew > target
        if not lightest and abs(slew - target) > 2 * SLEW_TOLERANCE * target:
            raise spice.SpiceError(f"{where}: the driver falls in {slew * 1e12:.2f} ps against {target * 1e12:.2f} ps"
                                   f" at the edge of {full * 1e12:.0f} ps")
        choices[full] = (load, wire)
    return choices


def p_deck(cell, output, term, values, corner, temp, full, loads, driver):
    """P data runs with the driver's extra load and wire that give the table's slew, one for each load on
    the P outputs: each evaluates from the falling N output and pre-discharges."""
    (_, fall), _, stop = p_edges(full, corner)
    pin, _ = cell.falling(term)
    title = f"{cell.name} {pin} and CLK to {output} at {corner.name}, {temp} C, edge {full * 1e12:.1f} ps"
    load, wire = driver
    lines = p_circuit(cell, output, term, values, corner, temp, full, loads[0], title, fall - HANDOVER)
    lines += [f"alter cdrv = {load:.6g}", f"alter cdrv_n = {load:.6g}", f"alter rdrv = {wire:.6g}",
              f"alter rdrv_n = {wire:.6g}", f"echo driver = {load:.6g}", f"echo wire = {wire:.6g}"]
    names = ["v(clk)", "v(drv_q)", "v(q)", "v(q_n)", "i_vdd"]
    for index, load in enumerate(loads):
        lines += [f"alter cq = {load}", f"alter cq_n = {load}"]
        lines += spice.record(f"tran {P_STEP} {stop} 0 {P_STEP}", f"load{index}.txt", names, [("i_vdd", "vvdd")])
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def clock_deck(cell, output, term, values, corner, temp, full, loads):
    """P clock runs, one for each load: the cell without its driver, the pins at the configured N levels
    from the DC point of precharge, and one CLK pulse.

    A clock run starts from DC, as signoff's does, because the node between M2 and the input pair
    floats in precharge and keeps the state of the evaluation before it.
    """
    vdd = corner.vdd
    (clock_rise, clock_fall), clock_stop = clock_edges(full)
    pin, _ = cell.falling(term)
    title = f"{cell.name} CLK to {output} with {pin} low at {corner.name}, {temp} C, edge {full * 1e12:.1f} ps"
    lines = spice.bench(title, corner, temp, cell.name, [port.lower() for port in cell.ports])
    pair = pin[:-2] if pin.endswith("_N") else pin
    fallen = values | {pair: 1 if pin.endswith("_N") else 0}
    for name, level in levels(cell, fallen, corner).items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {level:.6g}")
    lines += [f"vclk clk 0 {clock(vdd, full, [clock_rise, clock_fall])}", f"cq q 0 {loads[0]}", f"cq_n q_n 0 {loads[0]}",
              ".control", "set wr_singlescale"]
    names = ["v(clk)", f"v({pin.lower()})", "v(q)", "v(q_n)", "i_vdd"]
    for index, load in enumerate(loads):
        lines += [f"alter cq = {load}", f"alter cq_n = {load}"]
        lines += spice.record(f"tran {P_STEP} {clock_stop} 0 {P_STEP}", f"clock{index}.txt", names,
                              [("i_vdd", "vvdd")])
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def p_evaluate(folder, output, corner, full, loads, printed):
    """Delays, slews, levels and supply charge of each P run, in loads' order, with the driver's load."""
    vdd = corner.vdd
    (rise, fall), drive, stop = p_edges(full, corner)
    (_, _), clock_stop = clock_edges(full)
    figures = spice.printed(printed)
    driver, wire = figures.get("driver"), figures.get("wire")
    if driver is None or wire is None:
        raise spice.SpiceError(f"{folder}: the run printed no driver load or wire")
    results = []
    for index, load in enumerate(loads):
        wave = spice.read_table(folder / f"load{index}.txt", ["clk", "pin", "q", "q_n", "i_vdd"])
        again = spice.read_table(folder / f"clock{index}.txt", ["clk", "pin", "q", "q_n", "i_vdd"])
        for run, end in ((wave, stop), (again, clock_stop)):
            if run["time"][-1] < end * (1 - 1e-6):
                raise measure.MeasureError(f"{folder}: run {index} ended at {run['time'][-1]:.4g} s")

        def rising(run, after, before):
            """Delay-threshold crossing and slew of the output's rise within one evaluation."""
            time, out = run["time"], run[output.lower()]
            low = measure.crossing(time, out, P.slew_low * vdd, +1, after=after, before=before)
            return (measure.crossing(time, out, P.output * vdd, +1, after=after, before=before),
                    measure.crossing(time, out, P.slew_high * vdd, +1, after=low, before=before) - low)

        def falling(run, after, before):
            time, out = run["time"], run[output.lower()]
            high = measure.crossing(time, out, P.slew_high * vdd, -1, after=after, before=before)
            return (measure.crossing(time, out, P.output * vdd, -1, after=after, before=before),
                    measure.crossing(time, out, P.slew_low * vdd, -1, after=high, before=before) - high)

        # The data run: the driven pin evaluates, CLK pre-discharges
        time, clk, data, out = wave["time"], wave["clk"], wave["pin"], wave[output.lower()]
        data_high = measure.crossing(time, data, N.slew_high * vdd, -1, after=drive)
        data_mid = measure.crossing(time, data, P.input * vdd, -1, after=drive)
        data_low = measure.crossing(time, data, N.slew_low * vdd, -1, after=data_high)
        data_out, data_slew = rising(wave, rise + full, fall)
        clk_fall = measure.crossing(time, clk, P.input * vdd, -1, after=data_mid)
        first_out, first_slew = falling(wave, clk_fall - full, time[-1])

        # The clock run: CLK evaluates with the driven pin low, then pre-discharges
        clk_rise = measure.crossing(again["time"], again["clk"], P.input * vdd, +1)
        clk_last = measure.crossing(again["time"], again["clk"], P.input * vdd, -1, after=clk_rise)
        rise_out, rise_slew = rising(again, clk_rise - full, clk_last)
        last_out, last_slew = falling(again, clk_last - full, again["time"][-1])

        results.append({
            "load": load,
            "driver": driver,
            "wire": wire,
            "input_slew": data_low - data_high,
            "input_low": measure.value_at(time, data, fall - HANDOVER - 10e-12),
            "data_delay": data_out - data_mid,
            "data_slew": data_slew,
            "clock_rise_delay": rise_out - clk_rise,
            "clock_rise_slew": rise_slew,
            "clock_fall_delay": max(first_out - clk_fall, last_out - clk_last),
            "clock_fall_slew": max(first_slew, last_slew),
            "start": measure.value_at(time, out, drive),
            "high": min(measure.value_at(time, out, fall),
                        measure.value_at(again["time"], again[output.lower()], clk_last - full / 2)),
            "charge_evaluate": measure.integral(again["time"], again["i_vdd"], clk_rise - full / 2,
                                                clk_last - full / 2),
            "charge_precharge": measure.integral(again["time"], again["i_vdd"], clk_last - full / 2,
                                                 again["time"][-1]),
        })
    return results
