# N-type DyCML stage layout

import math

from keldyn import template
from keldyn.devices import mos_row, poly_contact, via1

# Device sizes in um, matched by the schematics in cells/
PAIR_WIDTH = 0.96
PRECHARGE_WIDTH = 0.30
RESET_WIDTH = 0.50
CLOCK_N_WIDTH = 0.74
CLOCK_P_WIDTH = 1.00
CAP_WIDTH = 1.24
CAP_LENGTH = 1.00
LENGTH = 0.13
SITES = 12


def build(name, rules, left_input, right_input):
    """The N stage: left_input drives the Q_N branch and right_input the Q branch."""
    canvas, width, g = template.frame(name, rules, SITES)
    lower, upper = template.halves(canvas)
    snap = rules.snap
    half_cont = rules["Cnt.a"] / 2
    strip = half_cont + rules["M1.c"]
    m1_space = rules["M1.b"]
    pad = half_cont + rules["Cnt.d"]

    # Spacings that keep pads and pin stripes clear of the contact strips
    to_contact = LENGTH / 2 + rules["Cnt.f"] + half_cont
    clear = snap(2 * strip + m1_space - to_contact)
    pad_clear = snap(pad + rules["Gat.b"] + pad - to_contact)
    via_cap = rules["V1.a"] / 2 + rules["V1.c1"]
    cap_clear = snap(strip + m1_space + via_cap - to_contact)

    # Pad heights: inputs in the gap, clocks just under the VDD rail
    gap_y = snap(g.nmos_high + rules["Cnt.e"] + half_cont)
    clock_y = snap(template.MIDDLE - template.RAIL_WIDTH / 2 - m1_space - half_cont)
    stripe_low = snap(template.RAIL_WIDTH / 2 + rules["M1.e"] + 2 * strip + m1_space)
    x_clock = 0.96

    # Lower half: input pair and the two evaluate fingers, precharge pair above
    # Output columns and input gates sit on Metal2 tracks, one track apart
    out_clear = snap(template.TRACK_X - to_contact)
    middle = snap((4 * template.TRACK_X - 4 * to_contact - 2 * clear) / 2 - to_contact)
    x_qn = snap(template.TRACK_X * math.ceil((x_clock + 2 * strip + m1_space) / template.TRACK_X))
    pair_low = g.nmos_high - PAIR_WIDTH
    pair = mos_row(lower, x_qn - half_cont - rules["Cnt.c"], pair_low, PAIR_WIDTH, [
        ("Q_N", 0, out_clear), (left_input, LENGTH), ("TAIL", clear, 0), ("CLK", LENGTH), ("CS", middle, middle),
        ("CLK", LENGTH), ("TAIL", 0, clear), (right_input, LENGTH), ("Q", out_clear, 0)],
        contacts_at={2: (1, "low"), 4: (1, "high"), 6: (1, "low")})
    column = {index: x for index, (net, x) in pair.columns.items()}
    gate = {index: x for index, (net, x, length) in pair.gates.items()}
    x_cs = column[4]
    inverter_end = x_clock + to_contact + cap_clear + half_cont + rules["Cnt.c"]
    assert x_cs - 2 * to_contact - pad_clear - half_cont - rules["Cnt.c"] >= inverter_end + rules["Act.b"]

    precharge = mos_row(lower, column[2] - half_cont - rules["Cnt.c"], g.pmos_low, PRECHARGE_WIDTH, [
        "Q_N", ("CLK", LENGTH), ("VDD", middle, middle), ("CLK", LENGTH), "Q"])
    pcolumn = {index: x for index, (net, x) in precharge.columns.items()}

    # Clock gates run from the pair through the precharge pair to a poly line under the rail
    line_low = clock_y - LENGTH / 2
    for x in (gate[3], gate[5]):
        lower.box("GatPoly", x - LENGTH / 2, pair_low, x + LENGTH / 2, line_low + LENGTH)
    lower.box("GatPoly", x_clock, line_low, gate[5] + LENGTH / 2, line_low + LENGTH)
    poly_contact(lower, x_clock, clock_y, along="x")
    lower.box("Metal1", x_clock - strip, stripe_low, x_clock + strip, clock_y + half_cont)

    # Input gates rise to pads in the gap, and pin stripes drop over the gates
    for index in (1, 7):
        x = gate[index]
        lower.box("GatPoly", x - LENGTH / 2, pair_low, x + LENGTH / 2, gap_y)
        poly_contact(lower, x, gap_y, along="y")
        lower.box("Metal1", x - strip, stripe_low, x + strip, gap_y)

    # Outputs jog through the gap from the precharge drains to the pair drains
    jog_low = snap(gap_y + half_cont + rules["M1.c1"] + m1_space)
    for n_index, p_index in ((0, 0), (8, 4)):
        x_n, x_p = column[n_index], pcolumn[p_index]
        lower.box("Metal1", x_n - strip, pair.strips[n_index][1], x_n + strip, jog_low + 2 * strip)
        lower.box("Metal1", min(x_n, x_p) - strip, jog_low, max(x_n, x_p) + strip, jog_low + 2 * strip)
        lower.box("Metal1", x_p - strip, jog_low, x_p + strip, precharge.strips[p_index][3])

    # Tail fingers join under the evaluate switch
    tail_y = snap(template.RAIL_WIDTH / 2 + rules["M1.e"])
    lower.box("Metal1", column[2] - strip, tail_y, column[6] + strip, tail_y + 2 * strip)
    for index in (2, 6):
        lower.box("Metal1", column[index] - strip, tail_y, column[index] + strip, pair.strips[index][3])

    # Precharge source to the rail
    lower.box("Metal1", pcolumn[2] - strip, precharge.strips[2][1], pcolumn[2] + strip, template.MIDDLE)

    # Upper half: clock inverter under the clock strap
    inverter_n = mos_row(upper, x_clock - to_contact - cap_clear - half_cont - rules["Cnt.c"],
                         g.nmos_high - CLOCK_N_WIDTH, CLOCK_N_WIDTH, [
                             ("CLK_B", 0, cap_clear), ("CLK", LENGTH), ("VSS", cap_clear, 0)])
    inverter_p = mos_row(upper, x_clock - to_contact - cap_clear - half_cont - rules["Cnt.c"],
                         g.pmos_low, CLOCK_P_WIDTH, [
                             ("CLK_B", 0, cap_clear), ("CLK", LENGTH), ("VDD", cap_clear, 0)])
    x_clock_b, x_vss = inverter_n.columns[0][1], inverter_n.columns[2][1]
    upper.box("GatPoly", x_clock - LENGTH / 2, g.nmos_high, x_clock + LENGTH / 2, clock_y)
    poly_contact(upper, x_clock, clock_y, along="x")
    upper.box("Metal1", x_clock_b - strip, inverter_n.strips[0][1], x_clock_b + strip, inverter_p.strips[0][3])
    upper.box("Metal1", x_vss - strip, 0, x_vss + strip, inverter_n.strips[2][3])
    upper.box("Metal1", x_vss - strip, inverter_p.strips[2][1], x_vss + strip, template.MIDDLE)

    # Reset switch on its own strip, its drain under the CS strap
    x_reset_gate = snap(x_cs - to_contact - pad_clear)
    reset_start = x_reset_gate - to_contact - half_cont - rules["Cnt.c"]
    reset = mos_row(upper, reset_start, g.nmos_high - RESET_WIDTH, RESET_WIDTH, [
        "VSS", ("CLK_B", LENGTH), ("CS", pad_clear, 0)])
    assert abs(reset.columns[2][1] - x_cs) < 1e-6
    x_reset_vss = reset.columns[0][1]
    upper.box("Metal1", x_reset_vss - strip, 0, x_reset_vss + strip, reset.strips[0][3])
    upper.box("GatPoly", x_reset_gate - LENGTH / 2, g.nmos_high, x_reset_gate + LENGTH / 2, gap_y)
    poly_contact(upper, x_reset_gate, gap_y, along="y")
    upper.box("Metal1", x_clock_b - strip, gap_y - strip, x_reset_gate + strip, gap_y + strip)

    # C_S: two fingers whose gates meet under the Activ and reach the CS pad
    cap_start = x_cs - pad - rules["Cnt.f"] - half_cont - half_cont - rules["Cnt.c"]
    cap = mos_row(upper, cap_start, g.pmos_low, CAP_WIDTH, [
        "VDD", ("CS", CAP_LENGTH), "VDD", ("CS", CAP_LENGTH), "VDD"])
    bar_high = g.pmos_low - rules["Gat.c"]
    upper.box("GatPoly", x_cs - pad, bar_high - LENGTH, cap.gates[3][1] + CAP_LENGTH / 2, bar_high)
    upper.box("GatPoly", x_cs - pad, gap_y, x_cs + pad, bar_high)
    poly_contact(upper, x_cs, gap_y, along="y")
    upper.box("Metal1", x_cs - strip, reset.strips[2][1], x_cs + strip, gap_y)
    for index in (0, 2, 4):
        x = cap.columns[index][1]
        upper.box("Metal1", x - strip, cap.strips[index][1], x + strip, template.MIDDLE)

    # Straps across the VDD rail for the clock and the C_S node
    via1(lower, x_clock, clock_y - 0.03, along="x")
    via1(upper, x_clock, clock_y - 0.03, along="x")
    upper.box("Metal1", x_clock - via_cap, clock_y - 0.33, x_clock + via_cap, clock_y)
    lower.box("Metal2", x_clock - 0.1, clock_y - 0.2, x_clock + 0.1, template.HEIGHT - clock_y + 0.2)
    via1(lower, x_cs, pair.strips[4][1] + 0.145)
    lower.box("Metal1", x_cs - 0.105, pair.strips[4][3] - 0.43, x_cs + 0.105, pair.strips[4][3])
    via1(upper, x_cs, gap_y)
    lower.box("Metal2", x_cs - 0.1, pair.strips[4][1], x_cs + 0.1, template.HEIGHT - gap_y + 0.145)

    # Pins
    pins = {
        "CLK": (x_clock, stripe_low, clock_y),
        left_input: (gate[1], stripe_low, gap_y),
        right_input: (gate[7], stripe_low, gap_y),
        "Q_N": (column[0], pair.strips[0][1], jog_low),
        "Q": (column[8], pair.strips[8][1], jog_low),
    }
    for net, (x, y0, y1) in pins.items():
        lower.box("Metal1_pin", x - strip, y0, x + strip, y1)
        lower.label("Metal1_text", net, x, (y0 + y1) / 2)
    for net, y in (("VSS", 0.0), ("VDD", template.MIDDLE), ("VSS", template.HEIGHT)):
        canvas.box("Metal1_pin", 0, y - template.RAIL_WIDTH / 2, width, y + template.RAIL_WIDTH / 2)
        canvas.label("Metal1_text", net, width / 2, y)
    return canvas


PINS = {"A": "INPUT", "A_N": "INPUT", "CLK": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT",
        "VDD": "INOUT", "VSS": "INOUT"}
