# Clock-to-output arcs of an N-type cell

from keldyn.characterize import measure, spice
from keldyn.characterize.cells import PORTS

# Levels in share of VDD
DELAY = 0.50
SLEW_LOW = 0.45
SLEW_HIGH = 0.85

SETTLE = 0.5e-9
EVALUATE = 2.0e-9
AFTER = 2.0e-9

SIGNALS = ["clk", "q", "q_n", "i_vdd"]


def ramp(slew):
    """Full 0 to VDD time of a straight edge with this slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def edges(slew):
    """Start of the rising and the falling CLK edge, and the end of the run."""
    full = ramp(slew)
    rise = SETTLE
    fall = rise + full + EVALUATE
    return rise, fall, fall + full + AFTER


def deck(cell, output, corner, temp, slew, loads):
    """One run per load: precharge, evaluation with output's input at 1, precharge again."""
    full = ramp(slew)
    rise, fall, stop = edges(slew)
    data = cell.inputs[output]
    level = {data: corner.vdd, cell.other(data): 0.0}
    title = f"{cell.name} CLK to {output} at {corner.name}, {temp} C, slew {slew * 1e12:.1f} ps"
    lines = spice.bench(title, corner, temp, cell.name, [port.lower() for port in PORTS]) + [
        f"va a 0 {level['A']}",
        f"va_n a_n 0 {level['A_N']}",
        f"vclk clk 0 pwl(0 0 {rise} 0 {rise + full} {corner.vdd} {fall} {corner.vdd} {fall + full} 0)",
        "cq q 0 1f",
        "cq_n q_n 0 1f",
        ".control",
        "set wr_singlescale",
    ]
    step = min(full / 10, 5e-12)
    for index, load in enumerate(loads):
        lines += [f"alter cq = {load}", f"alter cq_n = {load}"]
        lines += spice.record(f"tran {step} {stop} 0 {step}", f"load{index}.txt",
                              ["v(clk)", "v(q)", "v(q_n)", "i_vdd"], [("i_vdd", "vvdd")])
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def evaluate(folder, cell, output, corner, slew, loads):
    """Delays, slews, low level and supply charge of each run, in loads' order."""
    vdd = corner.vdd
    rise, fall, stop = edges(slew)
    results = []
    for index, load in enumerate(loads):
        wave = spice.read_table(folder / f"load{index}.txt", SIGNALS)
        time, clk, out = wave["time"], wave["clk"], wave[output.lower()]
        if time[-1] < stop * (1 - 1e-6):
            raise measure.MeasureError(f"{folder}: run {index} ended at {time[-1]:.4g} s")
        clk_rise = measure.crossing(time, clk, DELAY * vdd, +1)
        clk_fall = measure.crossing(time, clk, DELAY * vdd, -1, after=clk_rise)
        out_fall = measure.crossing(time, out, DELAY * vdd, -1, after=clk_rise)
        out_rise = measure.crossing(time, out, DELAY * vdd, +1, after=clk_fall)
        high_fall = measure.crossing(time, out, SLEW_HIGH * vdd, -1, after=rise)
        low_fall = measure.crossing(time, out, SLEW_LOW * vdd, -1, after=high_fall)
        low_rise = measure.crossing(time, out, SLEW_LOW * vdd, +1, after=clk_fall)
        high_rise = measure.crossing(time, out, SLEW_HIGH * vdd, +1, after=low_rise)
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
