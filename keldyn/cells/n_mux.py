# N-type DyCML 2:1 multiplexer layout

import math

from keldyn import template
from keldyn.cells import stage
from keldyn.devices import contact_strip, mos_cap, mos_row, poly_contact, via1

# Device sizes in um, matched by cells/kd_dyn_mux2_1.cdl
BRANCH_WIDTH = 0.96
PRECHARGE_WIDTH = 0.30
RESET_WIDTH = 0.50
CLOCK_N_WIDTH = 0.74
CLOCK_P_WIDTH = 1.00
CAP_WIDTH = 1.20
CAP_LENGTH = 0.87
CAP_FINGERS = 3
LENGTH = 0.13
SITES = 18

PINS = stage.MUX_PINS


class Levels:
    """Heights in lower-half coordinates that both halves and the clock parts share."""

    def __init__(self, rules, g, d):
        snap = rules.snap
        self.pair_low = g.nmos_high - BRANCH_WIDTH
        self.gap_y = snap(g.nmos_high + rules["Cnt.e"] + d.half_cont)
        self.channel_y = snap(template.RAIL_WIDTH / 2 + rules["M1.e"] + d.strip)
        self.stripe_low = snap(self.channel_y + d.strip + rules["M1.b"])

        # The clock line under the branches keeps the pins' second track open for a via
        self.open_track = 3 * template.TRACK_Y
        self.clock_line = snap(self.open_track - d.via_cap2 - rules["Mn.b"] - d.strap)
        self.tail_via = snap(self.clock_line + d.strap + rules["Mn.b"] + d.via_cap2)
        self.cs_via = snap(self.tail_via + d.strap + rules["Mn.b"] + d.via_cap2)

        # Gate feet run under the rows between the substrate tap and the Activ
        self.foot_low = snap(g.tap + rules["Gat.d"])
        self.foot_high = snap(self.pair_low - rules["Gat.d"])
        self.foot_pad = snap(template.RAIL_WIDTH / 2 + rules["M1.b"] + d.pad_cap)

        # Precharge strips: drain contact, clock bar, source contact; the CLK pin takes the
        # Metal1 track below the bar contact
        self.contact_run = rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]
        self.bar_low = g.pmos_low + self.contact_run
        self.bar_y = self.bar_low + LENGTH / 2
        below = math.floor((self.bar_y - d.pad_cap) / template.TRACK_Y) * template.TRACK_Y
        self.clock_pin_low = snap(below - d.strip)

        # C_S gates meet in a bar clear of the NMOS gate ends
        self.cap_bar = g.nmos_high + rules["Gat.c"] + rules["Gat.b"]


def precharge(half, rules, x, low):
    """A PMOS strip crossed by the clock bar, drain contact below it and source contact above."""
    contact_end = 2 * rules["Cnt.c"] + rules["Cnt.a"]
    top = low + 2 * (rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]) + LENGTH
    half.box("Activ", x - PRECHARGE_WIDTH / 2, low, x + PRECHARGE_WIDTH / 2, top)
    drain = contact_strip(half, x, low, low + contact_end, count=1)
    source = contact_strip(half, x, top - contact_end, top, count=1)
    return drain, source


def gate_foot(half, rules, levels, d, x_gate, gate_low, x_pad):
    """Takes a gate down under its row and out to a contact beside the row."""
    half.box("GatPoly", x_gate - LENGTH / 2, levels.foot_low, x_gate + LENGTH / 2, gate_low)
    half.box("GatPoly", min(x_gate - LENGTH / 2, x_pad), levels.foot_low, max(x_gate + LENGTH / 2, x_pad),
             levels.foot_high)
    poly_contact(half, x_pad, levels.foot_pad, along="y")
    half.box("Metal1", x_pad - d.strip, levels.foot_pad - d.pad_cap, x_pad + d.strip,
             levels.clock_line + d.via_cap)
    via1(half, x_pad, levels.clock_line)


def branch_half(half, rules, g, d, levels):
    """One half of the pull-down network with its evaluate finger, precharge strips and C_S.

    The lower half holds the Q_N side (A, S_N, S, B) and the upper half, drawn from the same
    code, the Q side (A_N, S_N, S, B_N), so that both outputs see the same wiring.
    """
    snap = rules.snap
    track = template.TRACK_X
    m1_space = rules["M1.b"]

    # Column widenings: a pin stripe over a gate, a via landing beside a pin's track, the CS pad
    stripe_clear = snap(2 * d.strip + m1_space - d.to_contact)
    access = d.strap + rules["Mn.b"] + rules["V1.a"] / 2 + rules["Mn.c"]
    tail_clear = snap(access - d.to_contact)
    cs_clear = snap(d.pad + rules["Gat.b"] + LENGTH / 2 - d.to_contact)
    t = d.track_clear

    # Place the branch row: data devices at the ends, select devices round the output, evaluate finger
    row = mos_row(half, 0, levels.pair_low, BRANCH_WIDTH, [
        ("TAIL", 0, stripe_clear), ("A", LENGTH), ("XA", t, t), ("S_N", LENGTH), ("OUT", t, t), ("S", LENGTH),
        ("XB", t, t), ("B", LENGTH), ("TAIL", tail_clear, 0), ("CLK", LENGTH), ("CS", cs_clear, 0)],
        contacts_at={0: (1, "low"), 2: (2, "high"), 4: (2, "high"), 6: (2, "high"), 8: (1, "low")},
        align=(2, 3 * track))
    column = {index: x for index, (net, x) in row.columns.items()}
    gate = {index: x for index, (net, x, length) in row.gates.items()}
    assert row.activ[0] >= g.nmos_margin
    x_xa, x_out, x_xb, x_tail, x_cs = column[2], column[4], column[6], column[8], column[10]

    # Raise the input and select gates to pads in the gap; the pad of the last input moves off
    # its gate, away from C_S
    x_pad = dict(gate)
    x_pad[7] = snap(x_xb + 2 * d.strip + m1_space)
    for index in (1, 3, 5, 7):
        half.box("GatPoly", gate[index] - LENGTH / 2, g.nmos_high, gate[index] + LENGTH / 2, levels.gap_y)
        poly_contact(half, x_pad[index], levels.gap_y, along="y")
        half.box("Metal1", gate[index] - d.strip, levels.stripe_low, gate[index] + d.strip,
                 levels.gap_y + d.pad_cap)
    for index in (3, 5):
        via1(half, gate[index], levels.gap_y)

    # Place C_S beside the last precharge strip, its first gate end clear of the input pad
    rise = g.pmos_low - rules["Gat.c"] - levels.gap_y - d.pad
    corner = math.ceil(math.sqrt(max(rules["Gat.b"] ** 2 - rise ** 2, 0)) / rules.grid - 1e-9) * rules.grid
    cap_x = snap(x_pad[7] + d.pad + corner - levels.contact_run)
    cap = mos_cap(half, cap_x, g.pmos_low, CAP_WIDTH, CAP_LENGTH, CAP_FINGERS, "CS", "VDD")
    for index, (net, x) in cap.columns.items():
        half.box("Metal1", x - d.strip, cap.strips[index][1], x + d.strip, template.MIDDLE)

    # Place the precharge strips over their nodes. The XB strip moves clear of C_S and the XA
    # strip moves as far towards the output, so that S and S_N couple alike to the inner nodes
    # and a select edge draws no net charge through the precharge devices
    x_last = snap(min(cap_x - rules["Act.b"], cap_x - rules["Gat.d"] - rules["Gat.c"]) - PRECHARGE_WIDTH / 2)
    x_first = snap(2 * x_out - x_last)
    strips = {}
    for index, x_strip in ((2, x_first), (4, x_out), (6, x_last)):
        drain, source = precharge(half, rules, x_strip, g.pmos_low)
        low, high = min(column[index], x_strip), max(column[index], x_strip)
        half.box("Metal1", low - d.strip, row.strips[index][1], high + d.strip, drain[3])
        half.box("Metal1", x_strip - d.strip, source[1], x_strip + d.strip, template.MIDDLE)
        strips[index] = drain

    # Raise the select stripes between the node wires up to the drains, to screen the output
    # from the inner node of the other input
    for index in (3, 5):
        half.box("Metal1", gate[index] - d.strip, levels.gap_y, gate[index] + d.strip, strips[4][3])

    # Run the clock bar through the strips to a contact at the left under the clock strap
    bar_end = x_last + PRECHARGE_WIDTH / 2 + rules["Gat.c"]
    half.box("GatPoly", track - d.pad, levels.bar_low, bar_end, levels.bar_low + LENGTH)
    poly_contact(half, track, levels.bar_y, along="y")
    via1(half, track, levels.bar_y)
    half.box("Metal1", track - d.strip, levels.clock_pin_low, track + d.strip, levels.bar_y + d.pad_cap)

    # Join the tail ends under the row; the tail via sits above the clock line
    half.box("Metal1", column[0] - d.strip, levels.channel_y - d.strip, x_tail + d.strip,
             levels.channel_y + d.strip)
    half.box("Metal1", x_tail - d.strip, levels.channel_y - d.strip, x_tail + d.strip,
             levels.tail_via + d.via_cap)
    via1(half, x_tail, levels.tail_via)

    # Take the CS column up to its pad, which rises to the C_S bar; the CS via sits above the tail jog
    first, last = cap.gates[1][1], cap.gates[2 * CAP_FINGERS - 1][1]
    assert first <= x_cs <= last
    assert levels.cap_bar + LENGTH <= g.pmos_low - rules["Gat.d"]
    half.box("GatPoly", first, levels.cap_bar, last, levels.cap_bar + LENGTH)
    half.box("GatPoly", x_cs - d.pad, levels.gap_y, x_cs + d.pad, levels.cap_bar + LENGTH)
    poly_contact(half, x_cs, levels.gap_y, along="y")
    assert levels.cs_via + d.via_cap + rules["M1.b"] <= min(box[1] for box in cap.strips.values())
    half.box("Metal1", x_cs - d.strip, row.strips[10][1], x_cs + d.strip, levels.cs_via)
    via1(half, x_cs, levels.cs_via)

    # Jog the tail to its strap beyond the CS strap, which screens it from the select straps
    x_tail_strap = snap(x_cs + 2 * d.strap + rules["Mn.b"])
    half.box("Metal2", x_tail - d.strap, levels.tail_via - d.strap, x_tail_strap + d.strap,
             levels.tail_via + d.strap)

    # Take the evaluate gate down under the row to the clock line
    x_clock_pad = snap(row.activ[2] + rules["Cnt.e"] + d.half_cont)
    gate_foot(half, rules, levels, d, gate[9], levels.pair_low, x_clock_pad)

    return {"row": row, "gate": gate, "column": column, "strips": strips, "cap": cap,
            "clock_pad": x_clock_pad, "tail_strap": x_tail_strap}


def build(rules):
    canvas, width, g = template.frame("kd_dyn_mux2_1", rules, SITES)
    lower, upper = template.halves(canvas)
    snap = rules.snap
    d = stage.Spacing(rules, LENGTH)
    levels = Levels(rules, g, d)
    track = template.TRACK_X

    # Place both halves of the pull-down network
    parts = branch_half(lower, rules, g, d, levels)
    branch_half(upper, rules, g, d, levels)
    row, gate, column = parts["row"], parts["gate"], parts["column"]
    x_cs, x_clock_pad = column[10], parts["clock_pad"]

    # Place the C_S reset in the lower half beside the evaluate finger, its gate fed from a foot pad
    reset_start = snap(x_clock_pad + d.pad + rules["Gat.d"])
    reset_low = g.nmos_high - RESET_WIDTH
    reset = mos_row(lower, reset_start, reset_low, RESET_WIDTH, ["CS", ("CLK_B", LENGTH), "VSS"])
    x_reset_cs, x_reset_gate, x_reset_vss = reset.columns[0][1], reset.gates[1][1], reset.columns[2][1]
    x_reset_pad = snap(reset.activ[2] + rules["Cnt.e"] + d.half_cont)
    gate_foot(lower, rules, levels, d, x_reset_gate, reset_low, x_reset_pad)
    lower.box("Metal1", x_reset_vss - d.strip, 0, x_reset_vss + d.strip, reset.strips[2][3])
    link_low = snap(levels.clock_line + d.via_cap + rules["M1.b"])
    lower.box("Metal1", x_cs - d.strip, link_low, x_reset_cs + d.strip, reset.strips[0][3])

    # Place the clock inverter at the right end of the upper half. Its PMOS shares the last C_S
    # column, centred on it so that both draw the same contacts, and its gate keeps Gat.d from
    # the taller C_S Activ
    cap = parts["cap"]
    last = 2 * CAP_FINGERS
    x_share = cap.columns[last][1]
    share_clear = snap(rules["Cnt.c"] + rules["Gat.d"] - rules["Cnt.f"])
    inverter_p = mos_row(upper, x_share - d.half_cont - rules["Cnt.c"],
                         g.pmos_low + (CAP_WIDTH - CLOCK_P_WIDTH) / 2, CLOCK_P_WIDTH,
                         [("VDD", 0, share_clear), ("CLK", LENGTH), "CLK_B"])
    assert all(abs(a - b) < 1e-6 for a, b in zip(inverter_p.strips[0], cap.strips[last]))
    assert inverter_p.activ[2] <= width - rules["pSD.c"]
    x_inverter, x_clock_b = inverter_p.gates[1][1], inverter_p.columns[2][1]
    inverter_low = g.nmos_high - CLOCK_N_WIDTH
    inverter_n = mos_row(upper, x_inverter - d.to_contact - d.half_cont - rules["Cnt.c"], inverter_low,
                         CLOCK_N_WIDTH, ["VSS", ("CLK", LENGTH), "CLK_B"])
    assert abs(inverter_n.gates[1][1] - x_inverter) < 1e-6
    assert inverter_n.activ[2] <= width - g.nmos_margin
    upper.box("GatPoly", x_inverter - LENGTH / 2, g.nmos_high, x_inverter + LENGTH / 2, inverter_p.activ[1])
    x_inverter_pad = snap(inverter_n.activ[0] - rules["Cnt.e"] - d.half_cont)
    gate_foot(upper, rules, levels, d, x_inverter, inverter_low, x_inverter_pad)
    x_inverter_vss = inverter_n.columns[0][1]
    upper.box("Metal1", x_inverter_vss - d.strip, 0, x_inverter_vss + d.strip, inverter_n.strips[0][3])
    upper.box("Metal1", x_clock_b - d.strip, inverter_n.strips[2][1], x_clock_b + d.strip,
              inverter_p.strips[2][3])

    # Route the clock lines under both branches and the clock strap across the VDD rail
    lower.box("Metal2", track - d.strap, levels.clock_line - d.strap, x_clock_pad + d.strap,
              levels.clock_line + d.strap)
    upper.box("Metal2", track - d.strap, levels.clock_line - d.strap, x_inverter_pad + d.strap,
              levels.clock_line + d.strap)
    canvas.box("Metal2", track - d.strap, levels.clock_line - d.strap, track + d.strap,
               template.HEIGHT - levels.clock_line + d.strap)

    # Route the straps across the VDD rail: selects, tail, C_S node and CLK_B
    gap_top = template.HEIGHT - levels.gap_y
    for index in (3, 5):
        canvas.box("Metal2", gate[index] - d.strap, levels.gap_y, gate[index] + d.strap, gap_top)
    x_tail_strap = parts["tail_strap"]
    canvas.box("Metal2", x_tail_strap - d.strap, levels.tail_via, x_tail_strap + d.strap,
               template.HEIGHT - levels.tail_via)
    canvas.box("Metal2", x_cs - d.strap, levels.cs_via, x_cs + d.strap, template.HEIGHT - levels.cs_via)
    canvas.box("Metal2", x_reset_pad - d.strap, levels.clock_line, x_reset_pad + d.strap, gap_top + d.strap)
    via1(upper, x_clock_b, levels.gap_y)
    upper.box("Metal2", x_reset_pad - d.strap, levels.gap_y - d.strap, x_clock_b + d.strap,
              levels.gap_y + d.strap)

    # Pins
    pin_high = levels.gap_y + d.pad_cap
    x_out, drain_top = column[4], parts["strips"][4][3]
    stage.pins(canvas, width, {
        "A": (lower, gate[1], levels.stripe_low, pin_high),
        "A_N": (upper, gate[1], levels.stripe_low, pin_high),
        "B": (lower, gate[7], levels.stripe_low, pin_high),
        "B_N": (upper, gate[7], levels.stripe_low, pin_high),
        "S_N": (lower, gate[3], levels.stripe_low, pin_high),
        "S": (lower, gate[5], levels.stripe_low, pin_high),
        "CLK": (lower, track, levels.clock_pin_low, levels.bar_y + d.pad_cap),
        "Q_N": (lower, x_out, row.strips[4][1], drain_top),
        "Q": (upper, x_out, row.strips[4][1], drain_top),
    })
    return canvas
