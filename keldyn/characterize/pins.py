# Input capacitance and leakage of an N-type cell

from keldyn.characterize import measure, spice
from keldyn.characterize.cells import PORTS

EDGE = 50e-12
START = 0.3e-9
HOLD = 1.0e-9

SIGNALS = ["i_a", "i_a_n", "i_clk"]
CURRENTS = [("i_a", "va"), ("i_a_n", "va_n"), ("i_clk", "vclk")]

# Leakage states as Liberty conditions and the inputs that hold them
STATES = {
    "!CLK & A & !A_N": {"CLK": 0, "A": 1},
    "CLK & A & !A_N": {"CLK": 1, "A": 1},
    "CLK & !A & A_N": {"CLK": 1, "A": 0},
}


def pulse(vdd, start, invert=False):
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    up = start + EDGE
    down = up + HOLD
    return f"pwl(0 {low} {start} {low} {up} {high} {down} {high} {down + EDGE} {low})"


def deck(cell, corner, temp):
    """Two runs that pulse the data pair and then CLK, and a DC point for each leakage state."""
    vdd = corner.vdd
    stop = START + 2 * EDGE + 2 * HOLD
    title = f"{cell.name} pins at {corner.name}, {temp} C"
    lines = spice.bench(title, corner, temp, cell.name, [port.lower() for port in PORTS]) + [
        f"va a 0 {pulse(vdd, START)}",
        f"va_n a_n 0 {pulse(vdd, START, invert=True)}",
        "vclk clk 0 0",
        ".control",
        "set wr_singlescale",
    ]
    lines += spice.record(f"tran 1p {stop} 0 5p", "data.txt", SIGNALS, CURRENTS)
    lines += [
        f"alter @va[pwl] = [ 0 {vdd} 1 {vdd} ]",
        "alter @va_n[pwl] = [ 0 0 1 0 ]",
        f"alter @vclk[pwl] = [ 0 0 {START} 0 {START + EDGE} {vdd} {START + EDGE + HOLD} {vdd} "
        f"{START + 2 * EDGE + HOLD} 0 ]",
    ]
    lines += spice.record(f"tran 1p {stop} 0 5p", "clock.txt", SIGNALS, CURRENTS)
    for index, (when, levels) in enumerate(STATES.items()):
        lines += [
            f"alter @vclk[dc] = {levels['CLK'] * vdd}",
            f"alter @va[dc] = {levels['A'] * vdd}",
            f"alter @va_n[dc] = {(1 - levels['A']) * vdd}",
            "op",
            f"echo leakage{index} = $&i(vvdd)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def evaluate(folder, printed, corner):
    """Rise and fall capacitance of each input in farads, and leakage power in watts by state."""
    vdd = corner.vdd
    rise = (START - EDGE, START + HOLD)
    fall = (START + HOLD, START + 2 * EDGE + 2 * HOLD)
    data = spice.read_table(folder / "data.txt", SIGNALS)
    clock = spice.read_table(folder / "clock.txt", SIGNALS)

    def charge(wave, name, window):
        return measure.integral(wave["time"], wave[name], *window)

    result = {
        "A": {"rise": charge(data, "i_a", rise) / vdd, "fall": -charge(data, "i_a", fall) / vdd},
        "A_N": {"rise": charge(data, "i_a_n", fall) / vdd, "fall": -charge(data, "i_a_n", rise) / vdd},
        "CLK": {"rise": charge(clock, "i_clk", rise) / vdd, "fall": -charge(clock, "i_clk", fall) / vdd},
        "leakage": {},
    }
    values = spice.printed(printed)
    for index, when in enumerate(STATES):
        name = f"leakage{index}"
        if name not in values:
            raise spice.SpiceError(f"{folder}: no {name} printed")
        result["leakage"][when] = -values[name] * vdd
    return result
