# N-type DyCML stage layout

import math

from keldyn import template
from keldyn.cells import stage
from keldyn.devices import mos_cap, mos_row, poly_contact, via1

# Device sizes in um, matched by the schematics in cells/
PAIR_WIDTH = 0.96
PRECHARGE_WIDTH = 0.30
RESET_WIDTH = 0.50
CLOCK_N_WIDTH = 0.74
CLOCK_P_WIDTH = 1.00
CAP_WIDTH = 1.24
CAP_FINGERS = 4
LENGTH = 0.13
SITES = 11

PINS = stage.PINS


def cap_length(rules, width):
    """Finger length of C_S when its fingers fill the upper PMOS row."""
    end = rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]
    middle = 2 * rules["Cnt.f"] + rules["Cnt.a"]
    span = width - 2 * rules["pSD.c"] - 2 * end - (CAP_FINGERS - 1) * middle
    return math.floor(span / CAP_FINGERS / 0.01 + 1e-9) * 0.01


def build(name, rules, left_input, right_input):
    """The N stage: left_input drives the Q_N branch and right_input the Q branch."""
    canvas, width, g = template.frame(name, rules, SITES)
    lower, upper = template.halves(canvas)
    snap = rules.snap
    half_cont = rules["Cnt.a"] / 2
    strip = half_cont + rules["M1.c"]
    m1_space = rules["M1.b"]
    pad = half_cont + rules["Cnt.d"]
    pad_cap = half_cont + rules["M1.c1"]

    # Spacings that keep pads and pin stripes clear of the contact strips
    to_contact = LENGTH / 2 + rules["Cnt.f"] + half_cont
    clear = snap(2 * strip + m1_space - to_contact)

    # Pad heights: inputs in the gap, the clock under the VDD rail, the reset gate over the VSS rail
    gap_y = snap(g.nmos_high + rules["Cnt.e"] + half_cont)
    clock_y = snap(template.MIDDLE - template.RAIL_WIDTH / 2 - m1_space - half_cont)
    channel_y = snap(template.RAIL_WIDTH / 2 + rules["M1.e"] + strip)
    stripe_low = snap(channel_y + strip + m1_space)

    # Output columns, input gates and the clock pin sit on Metal2 tracks
    out_clear = snap(template.TRACK_X - to_contact)
    middle = snap((4 * template.TRACK_X - 4 * to_contact - 2 * clear) / 2 - to_contact)
    x_qn = template.TRACK_X

    # Lower half: input pair and the two evaluate fingers, precharge pair above
    pair_low = g.nmos_high - PAIR_WIDTH
    pair = mos_row(lower, x_qn - half_cont - rules["Cnt.c"], pair_low, PAIR_WIDTH, [
        ("Q_N", 0, out_clear), (left_input, LENGTH), ("TAIL", clear, 0), ("CLK", LENGTH), ("CS", middle, middle),
        ("CLK", LENGTH), ("TAIL", 0, clear), (right_input, LENGTH), ("Q", out_clear, 0)],
        contacts_at={2: (1, "low"), 4: (1, "high"), 6: (1, "low")})
    column = {index: x for index, (net, x) in pair.columns.items()}
    gate = {index: x for index, (net, x, length) in pair.gates.items()}
    x_cs = column[4]

    precharge = mos_row(lower, column[2] - half_cont - rules["Cnt.c"], g.pmos_low, PRECHARGE_WIDTH, [
        "Q_N", ("CLK", LENGTH), ("VDD", middle, middle), ("CLK", LENGTH), "Q"])
    pcolumn = {index: x for index, (net, x) in precharge.columns.items()}

    # Clock inverter to the right of the pair, its quiet source beside Q, and the CLK pin
    # beyond it, so that neither output runs next to a clock wire
    inverter_start = pair.activ[2] + rules["Act.b"]
    inverter_n = mos_row(lower, inverter_start, g.nmos_high - CLOCK_N_WIDTH, CLOCK_N_WIDTH, [
        "VSS", ("CLK", LENGTH), "CLK_B"])
    inverter_p = mos_row(lower, inverter_start, g.pmos_low, CLOCK_P_WIDTH, [
        "VDD", ("CLK", LENGTH), "CLK_B"])
    x_clock_b, x_inverter = inverter_n.columns[2][1], inverter_n.gates[1][1]
    x_vss = inverter_n.columns[0][1]
    x_clock = snap(template.TRACK_X * math.ceil((x_clock_b + 2 * strip + m1_space) / template.TRACK_X))
    assert inverter_p.activ[2] <= width - rules["pSD.c"]
    assert x_clock + pad_cap <= width - m1_space / 2

    # Clock gates run through both rows to a poly line under the VDD rail
    line_low = clock_y - LENGTH / 2
    for x, low in ((gate[3], pair_low), (gate[5], pair_low), (x_inverter, g.nmos_high - CLOCK_N_WIDTH)):
        lower.box("GatPoly", x - LENGTH / 2, low, x + LENGTH / 2, line_low + LENGTH)
    lower.box("GatPoly", gate[3] - LENGTH / 2, line_low, x_clock, line_low + LENGTH)
    poly_contact(lower, x_clock, clock_y, along="x")
    lower.box("Metal1", x_clock - strip, stripe_low, x_clock + strip, clock_y + half_cont)

    # Input gates rise to pads in the gap, and pin stripes drop over the gates
    for index in (1, 7):
        x = gate[index]
        lower.box("GatPoly", x - LENGTH / 2, pair_low, x + LENGTH / 2, gap_y)
        poly_contact(lower, x, gap_y, along="y")
        lower.box("Metal1", x - strip, stripe_low, x + strip, gap_y)

    # Outputs jog through the gap from the precharge drains to the pair drains
    jog_low = snap(gap_y + pad_cap + m1_space)
    for n_index, p_index in ((0, 0), (8, 4)):
        x_n, x_p = column[n_index], pcolumn[p_index]
        lower.box("Metal1", x_n - strip, pair.strips[n_index][1], x_n + strip, jog_low + 2 * strip)
        lower.box("Metal1", min(x_n, x_p) - strip, jog_low, max(x_n, x_p) + strip, jog_low + 2 * strip)
        lower.box("Metal1", x_p - strip, jog_low, x_p + strip, precharge.strips[p_index][3])

    # Tail fingers join under the evaluate switch
    lower.box("Metal1", column[2] - strip, channel_y - strip, column[6] + strip, channel_y + strip)
    for index in (2, 6):
        lower.box("Metal1", column[index] - strip, channel_y - strip, column[index] + strip, pair.strips[index][3])

    # Sources to the rails, CLK_B down through the gap
    lower.box("Metal1", pcolumn[2] - strip, precharge.strips[2][1], pcolumn[2] + strip, template.MIDDLE)
    lower.box("Metal1", x_vss - strip, 0, x_vss + strip, inverter_n.strips[0][3])
    lower.box("Metal1", x_vss - strip, inverter_p.strips[0][1], x_vss + strip, template.MIDDLE)
    lower.box("Metal1", x_clock_b - strip, inverter_n.strips[2][1], x_clock_b + strip, inverter_p.strips[2][3])

    # Upper half: C_S reset, its gate reached from the CLK_B strap along the VSS side
    vss_clear = snap(strip + m1_space + pad_cap - to_contact)
    cs_clear = snap(pad + rules["Gat.b"] + LENGTH / 2 - to_contact)
    reset_gate = x_cs - to_contact - cs_clear
    reset_start = reset_gate - to_contact - vss_clear - half_cont - rules["Cnt.c"]
    reset = mos_row(upper, reset_start, g.nmos_high - RESET_WIDTH, RESET_WIDTH, [
        ("VSS", 0, vss_clear), ("CLK_B", LENGTH), ("CS", cs_clear, 0)])
    assert abs(reset.columns[2][1] - x_cs) < 1e-6
    x_reset_vss = reset.columns[0][1]
    upper.box("Metal1", x_reset_vss - strip, 0, x_reset_vss + strip, reset.strips[0][3])
    upper.box("GatPoly", reset_gate - LENGTH / 2, channel_y, reset_gate + LENGTH / 2, g.nmos_high - RESET_WIDTH)
    poly_contact(upper, reset_gate, channel_y, along="x")
    upper.box("Metal1", reset_gate, channel_y - strip, x_clock_b + strip, channel_y + strip)

    # C_S fills the upper PMOS row; its gates meet under the Activ at the CS pad
    length = cap_length(rules, width)
    cap = mos_cap(upper, rules["pSD.c"], g.pmos_low, CAP_WIDTH, length, CAP_FINGERS, "CS", "VDD")
    bar_low = g.nmos_high + rules["Gat.c"] + rules["Gat.b"]
    assert bar_low + LENGTH <= g.pmos_low - rules["Gat.d"]
    first, last = cap.gates[1][1] - length / 2, cap.gates[2 * CAP_FINGERS - 1][1] + length / 2
    upper.box("GatPoly", first, bar_low, last, bar_low + LENGTH)
    upper.box("GatPoly", x_cs - pad, gap_y, x_cs + pad, bar_low + LENGTH)
    poly_contact(upper, x_cs, gap_y, along="y")
    upper.box("Metal1", x_cs - strip, reset.strips[2][1], x_cs + strip, gap_y)
    for index, (net, x) in cap.columns.items():
        upper.box("Metal1", x - strip, cap.strips[index][1], x + strip, template.MIDDLE)

    # Straps across the VDD rail for CLK_B and the C_S node
    via_cap = rules["V1.a"] / 2 + rules["V1.c1"]
    strap = rules["Mn.a"] / 2
    clock_b_via = inverter_p.strips[2][3] - via_cap
    via1(lower, x_clock_b, clock_b_via)
    via1(upper, x_clock_b, channel_y, along="x")
    lower.box("Metal2", x_clock_b - strap, clock_b_via, x_clock_b + strap, template.HEIGHT - channel_y)
    cs_via = pair.strips[4][1] + via_cap
    via1(lower, x_cs, cs_via)
    via1(upper, x_cs, gap_y)

    # Size the C_S patch to meet the Metal1 minimum area by itself
    patch = rules.snap(math.ceil(rules["M1.d"] / (2 * strap) / rules.grid - 1e-9) * rules.grid)
    lower.box("Metal1", x_cs - strap, pair.strips[4][3] - patch, x_cs + strap, pair.strips[4][3])
    lower.box("Metal2", x_cs - strap, cs_via, x_cs + strap, template.HEIGHT - gap_y)

    # Pins
    stage.pins(canvas, width, {
        "CLK": (lower, x_clock, stripe_low, clock_y),
        left_input: (lower, gate[1], stripe_low, gap_y),
        right_input: (lower, gate[7], stripe_low, gap_y),
        "Q_N": (lower, column[0], pair.strips[0][1], jog_low),
        "Q": (lower, column[8], pair.strips[8][1], jog_low),
    })
    return canvas
