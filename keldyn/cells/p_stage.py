# P-type DyCML stage layout

import math

from keldyn import template
from keldyn.cells import stage
from keldyn.devices import mos_row, poly_contact, via1

# Device sizes in um, matched by the schematics in cells/
PAIR_WIDTH = 1.20
DISCHARGE_WIDTH = 0.30
SWITCH_WIDTH = 0.80
CAP_WIDTH = 0.96
CAP_LENGTH = 0.60
LENGTH = 0.13
SITES = 9

PINS = stage.PINS


def build(name, rules, left_input, right_input):
    """The P stage: left_input drives the Q_N branch and right_input the Q branch."""
    canvas, width, g = template.frame(name, rules, SITES)
    lower, upper = template.halves(canvas)
    snap = rules.snap
    d = stage.Spacing(rules, LENGTH)

    # Lower half: input pair in the PMOS row, the pre-discharge pair under it on the same columns,
    # so each output is one straight strip and each input pin drops over both gates
    x_qn = template.TRACK_X
    start = x_qn - d.half_cont - rules["Cnt.c"]
    columns = [("Q_N", 0, d.track_clear), None, ("TAIL", d.track_clear, d.track_clear), None,
               ("Q", d.track_clear, 0)]
    pair_pattern = list(columns)
    pair_pattern[1], pair_pattern[3] = (left_input, LENGTH), (right_input, LENGTH)
    pair = mos_row(lower, start, g.pmos_low, PAIR_WIDTH, pair_pattern)
    discharge_pattern = list(columns)
    discharge_pattern[2] = ("VSS", d.track_clear, d.track_clear)
    discharge_pattern[1] = discharge_pattern[3] = ("CLK_B", LENGTH)
    discharge = mos_row(lower, start, g.nmos_low, DISCHARGE_WIDTH, discharge_pattern)
    column = {index: x for index, (net, x) in pair.columns.items()}
    gate = {index: x for index, (net, x, length) in pair.gates.items()}
    x_tail = column[2]

    # Outputs run straight from the pair drains down to the pre-discharge drains
    for index in (0, 4):
        lower.box("Metal1", column[index] - d.strip, discharge.strips[index][1], column[index] + d.strip,
                  pair.strips[index][3])

    # Pre-discharge source to the VSS rail
    lower.box("Metal1", x_tail - d.strip, 0, x_tail + d.strip, discharge.strips[2][3])

    # Input gates drop to pads under the pair; pin stripes run down over the pre-discharge gates
    pad_y = snap(g.pmos_low - rules["Cnt.e"] - d.half_cont)
    stripe_low = snap(template.RAIL_WIDTH / 2 + rules["M1.b"])
    for index in (1, 3):
        x = gate[index]
        lower.box("GatPoly", x - LENGTH / 2, pad_y, x + LENGTH / 2, g.pmos_low)
        poly_contact(lower, x, pad_y, along="y")
        lower.box("Metal1", x - d.strip, stripe_low, x + d.strip, pad_y)

    # Pre-discharge gates join in a bar over their Activ that runs under both outputs alike, out to a
    # CLK_B pad two tracks beyond Q, so that Q and Q_N couple equally to CLK_B
    x_clock_b = column[4] + 2 * template.TRACK_X
    bar_low = snap(g.nmos_low + DISCHARGE_WIDTH + rules["Gat.d"])
    bar_y = bar_low + LENGTH / 2
    discharge_gates = [x for net, x, length in discharge.gates.values()]
    for x in discharge_gates:
        lower.box("GatPoly", x - LENGTH / 2, g.nmos_low + DISCHARGE_WIDTH, x + LENGTH / 2, bar_low + LENGTH)
    lower.box("GatPoly", rules["Gat.b"] / 2, bar_low, x_clock_b, bar_low + LENGTH)
    poly_contact(lower, x_clock_b, bar_y, along="y")
    clock_b_via = snap(bar_y + d.pad_cap + rules["M1.b"] + d.via_cap)
    lower.box("Metal1", x_clock_b - d.via_side, bar_y, x_clock_b + d.via_side, clock_b_via)
    via1(lower, x_clock_b, clock_b_via)

    # Tail up to the VDD rail on Metal2
    tail_via = pair.strips[2][3] - d.via_cap
    via1(lower, x_tail, tail_via)

    # Upper half, PMOS row: tail, evaluate switch M2, C_S node, charge switch M1, VDD and the clock
    # inverter, with the tail on the lower tail's column; the wide columns keep the M2 gate's via,
    # the C_S pad and the clock bar apart
    via_clear = snap(d.via_cap2 + rules["Mn.b"] + d.strap - d.to_contact)
    pad_clear = snap(d.pad + rules["Gat.b"] + LENGTH / 2 - d.to_contact)
    switches = mos_row(upper, x_tail - d.half_cont - rules["Cnt.c"], g.pmos_low, SWITCH_WIDTH, [
        ("TAIL", 0, via_clear), ("CLK_B", LENGTH), ("CS", pad_clear, pad_clear), ("CLK", LENGTH),
        ("VDD", 0, 0), ("CLK", LENGTH), "CLK_B"])
    top = {index: x for index, (net, x) in switches.columns.items()}
    top_gate = {index: x for index, (net, x, length) in switches.gates.items()}
    x_cs, x_vdd, x_inverter_b = top[2], top[4], top[6]
    x_switch, x_charge, x_inverter = top_gate[1], top_gate[3], top_gate[5]

    # Upper half, NMOS row: C_S fingers and the inverter's NMOS share the VSS columns
    cap = mos_row(upper, 0, g.nmos_low, CAP_WIDTH, [
        "VSS", ("CS", CAP_LENGTH), "VSS", ("CS", CAP_LENGTH), "VSS", ("CLK", LENGTH), "CLK_B"],
        align=(6, x_inverter_b))
    for index in (0, 2, 4):
        x = cap.columns[index][1]
        upper.box("Metal1", x - d.strip, 0, x + d.strip, cap.strips[index][3])
    upper.box("Metal1", x_vdd - d.strip, switches.strips[4][1], x_vdd + d.strip, template.MIDDLE)

    # Inverter drains joined through the gap
    upper.box("Metal1", x_inverter_b - d.strip, cap.strips[6][1], x_inverter_b + d.strip, switches.strips[6][3])
    upper.box("GatPoly", x_inverter - LENGTH / 2, g.nmos_low + CAP_WIDTH, x_inverter + LENGTH / 2, g.pmos_low)

    # C_S gates join in a bar over their Activ and rise to the CS pad under the CS column
    gap_y = snap(g.pmos_low - rules["Cnt.e"] - d.half_cont)
    cap_bar = snap(g.nmos_high + rules["Gat.d"])
    cap_gates = [x for net, x, length in cap.gates.values() if net == "CS"]
    upper.box("GatPoly", cap_gates[0] - CAP_LENGTH / 2, cap_bar, cap_gates[-1] + CAP_LENGTH / 2, cap_bar + LENGTH)
    for x in cap_gates:
        upper.box("GatPoly", x - CAP_LENGTH / 2, g.nmos_high, x + CAP_LENGTH / 2, cap_bar + LENGTH)
    upper.box("GatPoly", x_cs - d.pad, cap_bar, x_cs + d.pad, gap_y)
    poly_contact(upper, x_cs, gap_y, along="y")
    upper.box("Metal1", x_cs - d.strip, gap_y, x_cs + d.strip, switches.strips[2][3])

    # Clock gates of M1 and the inverter join in a bar under the PMOS row, out to the CLK pad
    x_clock = snap(template.TRACK_X * math.ceil((x_inverter_b + 2 * d.strip + rules["M1.b"]) / template.TRACK_X))
    clock_low = snap(g.pmos_low - rules["Gat.d"] - LENGTH)
    upper.box("GatPoly", x_charge - LENGTH / 2, clock_low, x_charge + LENGTH / 2, g.pmos_low)
    upper.box("GatPoly", x_charge - LENGTH / 2, clock_low, x_clock, clock_low + LENGTH)
    poly_contact(upper, x_clock, gap_y, along="y")
    upper.box("GatPoly", x_clock - d.pad, clock_low, x_clock + d.pad, gap_y)
    assert x_clock + d.pad_cap <= width - rules["M1.b"] / 2

    # M2's gate is contacted over the PMOS row and fed with CLK_B on Metal2 from the inverter
    gate_y = snap(g.pmos_low + SWITCH_WIDTH + rules["Cnt.e"] + d.half_cont)
    upper.box("GatPoly", x_switch - LENGTH / 2, g.pmos_low + SWITCH_WIDTH, x_switch + LENGTH / 2, gate_y)
    poly_contact(upper, x_switch, gate_y, along="x")
    via1(upper, x_switch, gate_y, along="x")
    stage.landing(upper, x_switch, gate_y)
    inverter_via = switches.strips[6][1] + d.via_cap
    via1(upper, x_inverter_b, inverter_via)
    upper.box("Metal2", x_switch - d.strap, gate_y - d.strap, x_inverter_b + d.strap, gate_y + d.strap)
    upper.box("Metal2", x_inverter_b - d.strap, inverter_via, x_inverter_b + d.strap, gate_y + d.strap)

    # Tail via in the upper PMOS row
    upper_tail_via = switches.strips[0][3] - d.via_cap
    via1(upper, x_tail, upper_tail_via)

    # Straps across the VDD rail: the tail, and CLK_B down to the pre-discharge pad
    canvas.box("Metal2", x_tail - d.strap, tail_via - d.via_cap, x_tail + d.strap,
               template.HEIGHT - upper_tail_via + d.via_cap)
    canvas.box("Metal2", x_clock_b - d.strap, clock_b_via - d.via_cap, x_clock_b + d.strap,
               template.HEIGHT - gate_y + d.strap)

    # Pins
    stripe_high = snap(template.MIDDLE - template.RAIL_WIDTH / 2 - rules["M1.b"])
    upper.box("Metal1", x_clock - d.strip, stripe_low, x_clock + d.strip, stripe_high)
    stage.pins(canvas, width, {
        left_input: (lower, gate[1], stripe_low, pad_y),
        right_input: (lower, gate[3], stripe_low, pad_y),
        "Q_N": (lower, column[0], discharge.strips[0][1], pair.strips[0][3]),
        "Q": (lower, column[4], discharge.strips[4][1], pair.strips[4][3]),
        "CLK": (upper, x_clock, stripe_low, stripe_high),
    })
    return canvas
