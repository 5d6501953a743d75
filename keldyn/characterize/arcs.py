# Timing arcs of the N-type and P-type cells

from dataclasses import dataclass

import numpy

from keldyn.characterize import measure, spice
from keldyn.characterize.cells import N_DROP, N_LOW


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
AFTER = 2.0e-9

# P runs: the driver evaluates after the rising CLK edge, and its output stays low through the second cycle
DATA_AFTER = 0.5e-9
PRECHARGE = 1.5e-9
P_AFTER = 1.0e-9

SIGNALS = ["clk", "q", "q_n", "i_vdd"]


def levels(cell, values, vdd):
    """Input volts of a vector: CMOS pairs full swing, driven pairs at the N levels (None both high)."""
    volts = {}
    for pair, value in values.items():
        if pair in cell.driven:
            high, low = vdd - N_DROP, N_LOW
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
    step = min(full / 10, 5e-12)
    for index, load in enumerate(loads):
        lines += [f"alter cq = {load}", f"alter cq_n = {load}"]
        lines += spice.record(f"tran {step} {stop} 0 {step}", f"load{index}.txt", names, [("i_vdd", "vvdd")])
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
    lines += [f"v{pin.lower()} {pin.lower()} 0 {volts}" for pin, volts in levels(cell, values, corner.vdd).items()]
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

# The N inverter that drives a P data pair, and the range of its extra load (F) in the search for
# each table slew
DRIVER = "kd_dyn_inv_1"
DRIVER_LOADS = (0.01e-15, 40e-15)
DRIVER_STEPS = 9
SEARCH_AFTER = 1.5e-9

# Longest time step of a P run. The runs last about 10 ns, and the step is left to the error control
# near the edges, which moves a delay by less than 1.5 % against a 2.5 ps step
P_STEP = 10e-12


def p_edges(full):
    """CLK edges of a P run, the start of the driver's CLK edge, and the end."""
    rise = SETTLE
    drive = rise + full + DATA_AFTER
    fall = drive + full + EVALUATE
    second = fall + full + PRECHARGE
    last = second + full + EVALUATE
    return [rise, fall, second, last], drive, last + full + P_AFTER


def p_deck(cell, output, term, values, corner, temp, full, loads):
    """P runs with the term's driven pair on the outputs of an N inverter, which evaluates in the first cycle.

    The driver's CLK edge is that of the table point, and its extra load is found by bisection so that
    its output falls with the table's slew at the N thresholds, as OpenSTA carries an N output into the
    P library. Its output stays low through the second cycle, where CLK evaluates. One run for each load.
    """
    vdd = corner.vdd
    clocks, drive, stop = p_edges(full)
    pin, _ = cell.falling(term)
    pair = pin[:-2] if pin.endswith("_N") else pin
    partner = pair if pin != pair else f"{pair}_N"
    target = full * N.span
    title = f"{cell.name} {pin} and CLK to {output} at {corner.name}, {temp} C, edge {full * 1e12:.1f} ps"
    nodes = {name: name.lower() for name in cell.ports}
    nodes |= {pin: "drv_q", partner: "drv_q_n"}
    lines = spice.bench(title, corner, temp, cell.name, [nodes[name] for name in cell.ports])
    lines += [f".include {DRIVER}.spice", f"xdrv vdd 0 clk_n drv_q drv_q_n vdd vss {DRIVER}",
              "cdrv drv_q 0 1f", "cdrv_n drv_q_n 0 1f"]
    for name, level in levels(cell, {key: value for key, value in values.items() if key != pair}, vdd).items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {level:.6g}")
    lines += [f"vclk clk 0 {clock(vdd, full, clocks)}", f"vclk_n clk_n 0 {clock(vdd, full, [drive])}",
              "cq q 0 1f", "cq_n q_n 0 1f", ".control", "set wr_singlescale",
              f"alter cq = {loads[0]}", f"alter cq_n = {loads[0]}"]

    # Search the driver's load in log space; an output that never reaches 45 % counts as too slow
    low, high = (numpy.log(load) for load in DRIVER_LOADS)
    search_stop = drive + full + SEARCH_AFTER
    lines += [f"let low = {low:.6g}", f"let high = {high:.6g}", f"repeat {DRIVER_STEPS}",
              "let extra = exp((low + high) / 2)", "alter cdrv = $&extra", "alter cdrv_n = $&extra",
              f"tran {P_STEP} {search_stop:.6g} 0 {P_STEP}",
              f"meas tran drv_end FIND v(drv_q) AT={search_stop - 1e-12:.6g}",
              "set slower = 1",
              f"if $&drv_end lt {N.slew_low * vdd:.6g}",
              f"meas tran drv_high WHEN v(drv_q)={N.slew_high * vdd:.6g} FALL=1",
              f"meas tran drv_low WHEN v(drv_q)={N.slew_low * vdd:.6g} FALL=1",
              f"let longer = (drv_low - drv_high) gt {target:.6g}",
              "set slower = $&longer",
              "end",
              "destroy all",
              "if $slower", "let high = ln(extra)", "else", "let low = ln(extra)", "end",
              "end",
              "let extra = exp((low + high) / 2)", "echo driver = $&extra",
              "alter cdrv = $&extra", "alter cdrv_n = $&extra"]
    names = ["v(clk)", "v(drv_q)", "v(q)", "v(q_n)", "i_vdd"]
    for index, load in enumerate(loads):
        lines += [f"alter cq = {load}", f"alter cq_n = {load}"]
        lines += spice.record(f"tran {P_STEP} {stop} 0 {P_STEP}", f"load{index}.txt", names, [("i_vdd", "vvdd")])
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def p_evaluate(folder, output, corner, full, loads, printed):
    """Delays, slews, levels and supply charge of each P run, in loads' order, with the driver's load."""
    vdd = corner.vdd
    (rise, fall, second, last), drive, stop = p_edges(full)
    driver = spice.printed(printed).get("driver")
    if driver is None:
        raise spice.SpiceError(f"{folder}: the driver's load search printed no result")
    results = []
    for index, load in enumerate(loads):
        wave = spice.read_table(folder / f"load{index}.txt", ["clk", "pin", "q", "q_n", "i_vdd"])
        time, clk, data, out = wave["time"], wave["clk"], wave["pin"], wave[output.lower()]
        if time[-1] < stop * (1 - 1e-6):
            raise measure.MeasureError(f"{folder}: run {index} ended at {time[-1]:.4g} s")

        def rising(after, before):
            """Delay-threshold crossing and slew of the output's rise within one evaluation."""
            low = measure.crossing(time, out, P.slew_low * vdd, +1, after=after, before=before)
            return (measure.crossing(time, out, P.output * vdd, +1, after=after, before=before),
                    measure.crossing(time, out, P.slew_high * vdd, +1, after=low, before=before) - low)

        def falling(after, before):
            high = measure.crossing(time, out, P.slew_high * vdd, -1, after=after, before=before)
            return (measure.crossing(time, out, P.output * vdd, -1, after=after, before=before),
                    measure.crossing(time, out, P.slew_low * vdd, -1, after=high, before=before) - high)

        # Measure the first cycle: the driven pin evaluates, CLK pre-discharges
        data_high = measure.crossing(time, data, N.slew_high * vdd, -1, after=drive)
        data_mid = measure.crossing(time, data, P.input * vdd, -1, after=drive)
        data_low = measure.crossing(time, data, N.slew_low * vdd, -1, after=data_high)
        data_out, data_slew = rising(rise + full, fall)
        clk_fall = measure.crossing(time, clk, P.input * vdd, -1, after=data_mid)
        first_out, first_slew = falling(clk_fall - full, second)

        # Measure the second cycle: CLK evaluates with the driven pin low, then pre-discharges
        clk_rise = measure.crossing(time, clk, P.input * vdd, +1, after=second)
        rise_out, rise_slew = rising(second, last)
        clk_last = measure.crossing(time, clk, P.input * vdd, -1, after=clk_rise)
        last_out, last_slew = falling(clk_last - full, time[-1])

        results.append({
            "load": load,
            "driver": driver,
            "input_slew": data_low - data_high,
            "input_low": measure.value_at(time, data, fall),
            "data_delay": data_out - data_mid,
            "data_slew": data_slew,
            "clock_rise_delay": rise_out - clk_rise,
            "clock_rise_slew": rise_slew,
            "clock_fall_delay": max(first_out - clk_fall, last_out - clk_last),
            "clock_fall_slew": max(first_slew, last_slew),
            "start": measure.value_at(time, out, drive),
            "high": min(measure.value_at(time, out, fall), measure.value_at(time, out, last)),
            "charge_evaluate": measure.integral(time, wave["i_vdd"], second, last),
            "charge_precharge": measure.integral(time, wave["i_vdd"], last, time[-1]),
        })
    return results
