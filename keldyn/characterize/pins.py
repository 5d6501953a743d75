# Input capacitance and leakage of a cell

from keldyn.characterize import measure, spice
from keldyn.characterize.arcs import levels
from keldyn.characterize.cells import N_DROP
from keldyn.characterize.maxcap import STATED

EDGE = 50e-12
START = 0.3e-9
HOLD = 1.0e-9

# CLK rises this long before a driven pin falls, so that the P stage evaluates
CLOCK_AHEAD = 0.2e-9


def pulse(low, high, start, invert=False):
    """PWL points of a pulse from one level to the other and back."""
    first, second = (high, low) if invert else (low, high)
    up = start + EDGE
    down = up + HOLD
    return f"0 {first:.6g} {start:.6g} {first:.6g} {up:.6g} {second:.6g} {down:.6g} {second:.6g} " \
           f"{down + EDGE:.6g} {first:.6g}"


def pair_of(pin):
    return pin[:-2] if pin.endswith("_N") else pin


def steady(volts):
    return f"0 {volts:.6g} 1 {volts:.6g}"


def rest(cell):
    """The base vector with every driven pair high, as in precharge."""
    return cell.base() | {pair: None for pair in cell.driven}


def states(cell):
    """Leakage states as Liberty conditions, each with its CLK level and input vector."""
    base = cell.base()
    flipped = base | {cell.toggle: 1 - base[cell.toggle]}
    found = {}
    for clock, values in ((0, rest(cell)), (1, base), (1, flipped)):
        words = ["CLK" if clock else "!CLK"] + cell.literals(values, true_first=True)
        found[" & ".join(words)] = (clock, values)
    return found


def runs(cell):
    """(name, pulsed pins, CLK pulsed or high, vector) of each transient.

    CMOS pairs switch together with CLK low, as they must. A driven pin falls from the N high to the N
    low level with CLK high, where the P stage charges its output, and its pair is selected. The
    output's rise adds the charge of its gate-drain capacitance, so a P output carries the stated
    load of the interface budget, as in the nora bench.
    """
    found = []
    for pair in cell.pairs:
        values = cell.base() | cell.selects.get(pair, {})
        if pair in cell.driven:
            for pin in (pair, f"{pair}_N"):
                found.append((pin.lower(), [pin], "high", values | {pair: None}))
        else:
            found.append((pair.lower(), [pair, f"{pair}_N"], "low", values | {pair: 0}))
    found.append(("clock", ["CLK"], "pulse", rest(cell) if cell.kind == "p" else cell.base()))
    return found


def swing(cell, pin, corner):
    return corner.vdd - N_DROP - corner.nlow if pair_of(pin) in cell.driven else corner.vdd


def deck(cell, corner, temp):
    """One transient for each run, and a DC point for each leakage state."""
    vdd = corner.vdd
    stop = START + 2 * EDGE + 2 * HOLD
    inputs = [port for port in cell.ports if port not in ("Q", "Q_N", "VDD", "VSS")]
    title = f"{cell.name} pins at {corner.name}, {temp} C"
    lines = spice.bench(title, corner, temp, cell.name, [port.lower() for port in cell.ports])
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in inputs]
    if cell.kind == "p":
        lines += [STATED, "xlq q vdd nload", "xlqn q_n vdd nload"]
    lines += [".control", "set wr_singlescale"]

    for name, pulsed, clock, values in runs(cell):
        volts = levels(cell, values, corner)
        shapes = {pin: steady(level) for pin, level in volts.items()}
        for pin in pulsed:
            if pin == "CLK":
                continue
            if pair_of(pin) in cell.driven:
                shapes[pin] = pulse(corner.nlow, vdd - N_DROP, START, invert=True)
            else:
                shapes[pin] = pulse(0.0, vdd, START, invert=volts[pin] > 0)
        if clock == "pulse":
            shapes["CLK"] = pulse(0.0, vdd, START)
        elif clock == "high":
            shapes["CLK"] = f"0 0 {START - CLOCK_AHEAD:.6g} 0 {START - CLOCK_AHEAD + EDGE:.6g} {vdd:.6g}"
        else:
            shapes["CLK"] = steady(0.0)
        lines += [f"alter @v{pin.lower()}[pwl] = [ {shape} ]" for pin, shape in shapes.items()]
        currents = [(f"i_{pin.lower()}", f"v{pin.lower()}") for pin in pulsed]
        lines += spice.record(f"tran 1p {stop} 0 5p", f"{name}.txt", [current for current, _ in currents], currents)

    for index, (clock, values) in enumerate(states(cell).values()):
        volts = levels(cell, values, corner) | {"CLK": clock * vdd}
        lines += [f"alter @v{pin.lower()}[pwl] = [ {steady(level)} ]" for pin, level in volts.items()]
        lines += ["op", f"echo leakage{index} = $&i(vvdd)", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def evaluate(folder, printed, cell, corner):
    """Rise and fall capacitance of each input in farads, and leakage power in watts by state."""
    vdd = corner.vdd
    early = (START - EDGE, START + HOLD)
    late = (START + HOLD, START + 2 * EDGE + 2 * HOLD)
    result = {"leakage": {}}
    for name, pulsed, clock, values in runs(cell):
        wave = spice.read_table(folder / f"{name}.txt", [f"i_{pin.lower()}" for pin in pulsed])
        levels_now = levels(cell, values, corner)
        for pin in pulsed:
            def charge(window):
                return measure.integral(wave["time"], wave[f"i_{pin.lower()}"], *window)

            # Each pin rises in one window and falls in the other; the source delivers charge on a rise
            falls_first = pin != "CLK" and (pair_of(pin) in cell.driven or levels_now[pin] > 0)
            fall, rise = (early, late) if falls_first else (late, early)
            scale = swing(cell, pin, corner)
            result[pin] = {"rise": charge(rise) / scale, "fall": -charge(fall) / scale}

    values = spice.printed(printed)
    for index, when in enumerate(states(cell)):
        name = f"leakage{index}"
        if name not in values:
            raise spice.SpiceError(f"{folder}: no {name} printed")
        result["leakage"][when] = -values[name] * vdd
    return result
