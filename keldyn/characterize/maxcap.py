# Largest output load at which the N low level still meets its limit

from keldyn.characterize import spice
from keldyn.characterize.arcs import levels
from keldyn.characterize.constraints import low_limit

EDGE = 20e-12
STEPS = 9

# Routed load beyond the stated one, searched between these (farads)
WINDOW = (0.1e-15, 30e-15)

# The stated load of the swing bench: one gate of the P-type input pair and 10 um of Metal2
STATED = """.subckt nload out vdd
XL vdd out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
CW out 0 2f
.ends"""


def verdict(corner):
    """ngspice expression that is 1 when both outputs fell to the corner's low limit."""
    return f"(q_low <= {low_limit(corner):.6g}) & (qn_low <= {low_limit(corner):.6g})"


def deck(cell, corner, temp, steps=STEPS):
    """One run that checks the window's ends and bisects the extra load.

    The clock and data follow the swing bench: the toggled pair discharges Q in the fourth evaluation,
    where Q is sampled, and Q_N in the fifth, where Q_N is. The other pairs hold the base vector.
    """
    vdd = corner.vdd
    period = corner.tclk
    nodes = [port.lower() if port not in ("Q", "Q_N") else f"{port.lower()}_pin" for port in cell.ports]
    values = cell.base()
    if cell.switched(values) != "Q":
        values[cell.toggle] = 1 - values[cell.toggle]
    toggle, toggle_n = cell.toggle.lower(), f"{cell.toggle.lower()}_n"
    fixed = {pin: volts for pin, volts in levels(cell, values, vdd).items() if pin.lower() not in (toggle, toggle_n)}
    q_end, qn_end = 5 * period - 10e-12, 6 * period - 10e-12
    start = 4.5 * period
    clock = f"pulse(0 {vdd} {period / 2:.6g} {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g})"
    rising = f"pulse(0 {vdd} {period / 4:.6g} {EDGE:.6g} {EDGE:.6g} {period - EDGE:.6g} {2 * period:.6g})"
    falling = f"pulse({vdd} 0 {period / 4:.6g} {EDGE:.6g} {EDGE:.6g} {period - EDGE:.6g} {2 * period:.6g})"
    lines = spice.bench(f"{cell.name} largest load at {corner.name}, {temp} C", corner, temp, cell.name,
                        nodes) + [
        STATED,
        f"vclk clk 0 {clock}",
        f"v{toggle} {toggle} 0 {rising if values[cell.toggle] else falling}",
        f"v{toggle_n} {toggle_n} 0 {falling if values[cell.toggle] else rising}",
    ] + [f"v{pin.lower()} {pin.lower()} 0 {volts:.6g}" for pin, volts in fixed.items()] + [
        "vmq q_pin q 0",
        "vmqn q_n_pin q_n 0",
        "xlq q vdd nload",
        "xlqn q_n vdd nload",
        "cxq q 0 1f",
        "cxqn q_n 0 1f",
        ".control",
    ]

    def trial():
        return [
            "alter cxq = $&extra",
            "alter cxqn = $&extra",
            f"tran 2p {6 * period:.6g} 0 20p",
            f"meas tran q_low FIND v(q) AT={q_end:.6g}",
            f"meas tran qn_low FIND v(q_n) AT={qn_end:.6g}",
            f"meas tran q_charge INTEG i(vmq) FROM={start:.6g} TO={q_end:.6g}",
            f"let verdict = {verdict(corner)}",
            "set works = $&verdict",
            "set load = $&q_charge",
            "set level = $&q_low",
            "destroy all",
        ]

    lines += spice.bisection("extra", *reversed(WINDOW), trial, steps)

    # The load at the last working point, as charge over swing
    lines += ["let extra = working"] + trial()
    lines += ["echo charge = $load", "echo level = $level", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def search(folder, cell, corner, temp, steps=STEPS):
    """Largest extra load in farads, and the whole load at that point as charge over swing."""
    printed = spice.run(deck(cell, corner, temp, steps), folder)
    end_failing, end_working, values = spice.bisected(printed, folder, ("result", "charge", "level"))
    if end_failing:
        raise spice.SpiceError(f"{cell.name}: meets the low level even with {WINDOW[1] * 1e15:.0f} fF more")
    if not end_working:
        raise spice.SpiceError(f"{cell.name}: misses the low level with the stated load alone")
    # The load discharged from VDD to the low level, so its charge flows back out of the pin
    capacitance = -values["charge"] / (corner.vdd - values["level"])
    return {"extra": values["result"], "capacitance": capacitance, "level": values["level"]}
