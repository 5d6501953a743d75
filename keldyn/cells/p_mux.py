# P-type DyCML multiplexer layout

import math

from keldyn import template
from keldyn.cells import stage
from keldyn.devices import mos_row, mos_stack, poly_contact, via1

# Device sizes in um, matched by cells/kd_dyp_mux2_1.cdl
PULL_UP_WIDTH = 1.20
DISCHARGE_WIDTH = 0.30
SWITCH_WIDTH = 1.20
CLOCK_P_WIDTH = 0.80
CAP_WIDTH = 0.96
CAP_LENGTH = 1.88
LENGTH = 0.13
SITES = 18

PINS = stage.MUX_PINS

# Nets of each half's pull-up strip; the upper half holds the complements
HALF_NETS = {
    False: {"data": ("A", "B"), "inner": ("XA", "XB"), "out": "Q_N"},
    True: {"data": ("A_N", "B_N"), "inner": ("XA_N", "XB_N"), "out": "Q"},
}


def build(rules, name="kd_dyp_mux2_1"):
    cell = Floorplan(rules, name)
    cell.place_transistors()
    cell.route_gates()
    cell.route_drains()
    cell.route_supplies()
    cell.route_straps()
    cell.add_pins()
    return cell.canvas


class Floorplan:
    """Rows and positions of the multiplexer, drawn one step at a time.

    The core is symmetric about the output track and the upper half mirrors the lower, so every
    signal pair sees the same wiring; the switches, clock inverter and C_S sit to its right.
    """

    def __init__(self, rules, name):
        self.rules = rules
        self.canvas, self.width, self.g = template.frame(name, rules, SITES)
        self.lower, self.upper = template.halves(self.canvas)
        self.halves = (self.lower, self.upper)
        snap = rules.snap
        d = self.d = stage.Spacing(rules, LENGTH)
        track = template.TRACK_X
        self.pad_y = snap(self.g.pmos_low - rules["Cnt.e"] - d.half_cont)
        self.stripe_low = snap(template.RAIL_WIDTH / 2 + rules["M1.b"])

        # Place the output, data pins, select crossings and CLK_B spines about the sixth track; the
        # select gates sit far enough from both neighbouring drops for a via
        self.x_out = 6 * track
        self.via_clear = snap(d.via_side + rules["M1.b"] + d.strip)
        self.x_data = (self.x_out - 3 * track, self.x_out + 3 * track)
        self.x_select = (self.x_out - 4 * track, self.x_out + 4 * track)
        self.strap_pitch = snap(2 * d.strap + rules["Mn.b"])
        self.x_spine = (self.x_select[0] - self.strap_pitch, self.x_select[1] + self.strap_pitch)
        self.side_start = snap(self.x_spine[1] + max(d.pad + rules["Gat.d"], d.half_cont + rules["Cnt.e"]))
        self.x_cs_low = snap(self.x_spine[1] + self.strap_pitch)

    def mirror(self, x):
        return self.rules.snap(2 * self.x_out - x)

    def place_transistors(self):
        rules, g, d = self.rules, self.g, self.d
        lower, upper = self.halves
        widen = rules.snap(self.via_clear - d.to_contact)

        # Place the pull-up strips, and the pre-discharge devices on their side under the drops
        self.strip, self.stacks = {}, {}
        for half in self.halves:
            nets = HALF_NETS[half.upper]
            self.strip[half] = mos_row(half, 0, g.pmos_low, PULL_UP_WIDTH, [
                "TAIL", (nets["data"][0], LENGTH), (nets["inner"][0], 0, widen), ("S", LENGTH),
                (nets["out"], widen, widen), ("S_N", LENGTH), (nets["inner"][1], widen, 0),
                (nets["data"][1], LENGTH), "TAIL"], align=(4, self.x_out))
            self.stacks[half] = {
                index: mos_stack(half, x, g.nmos_low, DISCHARGE_WIDTH, ["VSS", ("CLK_B", LENGTH), "DRAIN"])
                for index, (net, x) in self.strip[half].columns.items() if index in (2, 4, 6)}
        self.column = {index: x for index, (net, x) in self.strip[lower].columns.items()}
        self.gate = {index: x for index, (net, x, length) in self.strip[lower].gates.items()}
        self.bar_y = self.stacks[lower][4].gates[1][1]

        # Place M2 with its gate under the right spine, and one C_S finger below it
        self.switch = mos_row(lower, 0, g.pmos_low, SWITCH_WIDTH, [
            "TAIL", ("CLK_B", LENGTH), ("CS", rules.snap(self.x_cs_low - self.x_spine[1] - d.to_contact), 0)],
            align=(0, self.x_spine[1] - d.to_contact))
        assert abs(self.switch.columns[2][1] - self.x_cs_low) < 1e-6
        self.cap_low = mos_row(lower, self.side_start, g.nmos_low, CAP_WIDTH, ["VSS", ("CS", CAP_LENGTH), "VSS"])

        # Place the clock inverter, the other C_S finger on its VSS column, and M1
        self.cap_up = mos_row(upper, self.side_start, g.nmos_low, CAP_WIDTH, [
            "CLK_B", ("CLK", LENGTH), "VSS", ("CS", CAP_LENGTH), "VSS"])
        self.inverter_p = mos_row(upper, self.side_start, g.pmos_low, CLOCK_P_WIDTH, ["CLK_B", ("CLK", LENGTH), "VDD"])
        self.charge = mos_row(upper, self.inverter_p.activ[2] + rules["Act.b"], g.pmos_low, SWITCH_WIDTH, [
            "VDD", ("CLK", LENGTH), "CS"])
        assert self.cap_up.activ[2] <= self.width - g.nmos_margin
        assert self.cap_low.activ[2] <= self.width - g.nmos_margin

    def route_gates(self):
        rules, g, d = self.rules, self.g, self.d
        lower, upper = self.halves
        pad_y, bar_y = self.pad_y, self.bar_y

        for half in self.halves:
            # Drop the select gates to pads with vias. A select finger runs over each gate between
            # the drains, so that the output couples to the static select and not to the other
            # pair's inner node, which rises with it or not depending on the data
            for index in (3, 5):
                x = self.gate[index]
                half.box("GatPoly", x - LENGTH / 2, pad_y, x + LENGTH / 2, g.pmos_low)
                poly_contact(half, x, pad_y, along="y")
                via1(half, x, pad_y, along="y")
                stage.landing(half, x, pad_y, width=2 * d.via_side)
                drop_low = self.stacks[half][index - 1].columns[2][1] - d.pad_cap
                half.box("Metal1", x - d.strip, drop_low, x + d.strip, self.strip[half].strips[index - 1][3])

            # Run the data gates out to pads under their pin tracks
            for index, x_pin in zip((1, 7), self.x_data):
                x = self.gate[index]
                half.box("GatPoly", x - LENGTH / 2, pad_y - LENGTH / 2, x + LENGTH / 2, g.pmos_low)
                half.box("GatPoly", min(x, x_pin), pad_y - LENGTH / 2, max(x, x_pin), pad_y + LENGTH / 2)
                poly_contact(half, x_pin, pad_y, along="y")

            # Join the pre-discharge gates in a CLK_B bar from spine to spine. The finger over each
            # contact screens the S_N stripe from the clock inverter and shows S the same wire,
            # because a select change in precharge must not couple unequally into VDD-held nets
            left, right = self.x_spine
            half.box("GatPoly", left - LENGTH / 2, bar_y - LENGTH / 2, right + LENGTH / 2, bar_y + LENGTH / 2)
            for x in self.x_spine:
                poly_contact(half, x, bar_y, along="y")
                via1(half, x, bar_y, along="y")
                stage.landing(half, x, bar_y, width=2 * d.via_side)
                half.box("Metal1", x - d.via_side, bar_y, x + d.via_side, pad_y + d.via_cap)

        # Drop M2's gate to the bar, and repeat it as stubs at the other spine contacts
        gate_top = g.pmos_low + SWITCH_WIDTH + rules["Gat.c"]
        for half, x, top in ((lower, self.x_spine[1], g.pmos_low), (lower, self.x_spine[0], gate_top),
                             (upper, self.x_spine[0], g.pmos_low - rules["Gat.d"]),
                             (upper, self.x_spine[1], g.pmos_low - rules["Gat.d"])):
            half.box("GatPoly", x - LENGTH / 2, bar_y, x + LENGTH / 2, top)

        # Raise the C_S gates to pads, the upper one clear of M1's gate
        x_charge = self.charge.gates[1][1]
        self.x_cap_pad = rules.snap(x_charge + LENGTH / 2 + rules["Gat.b"] + d.pad)
        self.cap_pad(lower, self.cap_low.gates[1], self.x_cs_low)
        self.cap_pad(upper, self.cap_up.gates[3], self.x_cap_pad)

        # Join M1's gate to the inverter's in a bar over the C_S gate
        x_inverter = self.cap_up.gates[1][1]
        cap_bar = rules.snap(g.nmos_high + rules["Gat.d"])
        clock_low = rules.snap(cap_bar + LENGTH + rules["Gat.b"])
        assert clock_low + LENGTH <= g.pmos_low - rules["Gat.d"]
        upper.box("GatPoly", x_inverter - LENGTH / 2, g.nmos_high, x_inverter + LENGTH / 2, g.pmos_low)
        upper.box("GatPoly", x_inverter - LENGTH / 2, clock_low, x_charge + LENGTH / 2, clock_low + LENGTH)
        upper.box("GatPoly", x_charge - LENGTH / 2, clock_low, x_charge + LENGTH / 2, g.pmos_low)

        # Wire the CLK pad to a pin over the C_S gate on the next free track
        x_clock_b = self.cap_up.columns[0][1]
        x_pad = rules.snap(x_clock_b + 2 * d.strip + rules["M1.b"])
        poly_contact(upper, x_pad, pad_y, along="y")
        x_vss = self.cap_up.columns[2][1]
        self.x_clock = template.TRACK_X * math.ceil((x_vss + 2 * d.strip + rules["M1.b"]) / template.TRACK_X - 1e-9)
        assert self.x_clock + 2 * d.strip + rules["M1.b"] <= self.cap_up.columns[4][1]
        upper.box("Metal1", x_pad - d.strip, pad_y - d.strip, self.x_clock + d.strip, pad_y + d.strip)

    def cap_pad(self, half, gate, x_pad):
        """Joins a C_S gate in a bar over its Activ and rises to a contacted pad at x_pad."""
        rules, g, d = self.rules, self.g, self.d
        net, x, length = gate
        bar_low = rules.snap(g.nmos_high + rules["Gat.d"])
        left, right = min(x - length / 2, x_pad - d.pad), max(x + length / 2, x_pad + d.pad)
        half.box("GatPoly", x - length / 2, g.nmos_high, x + length / 2, bar_low + LENGTH)
        half.box("GatPoly", left, bar_low, right, bar_low + LENGTH)
        half.box("GatPoly", x_pad - d.pad, bar_low, x_pad + d.pad, self.pad_y)
        poly_contact(half, x_pad, self.pad_y, along="y")

    def route_drains(self):
        d = self.d
        lower, upper = self.halves

        # Drop the outputs and inner nodes to the pre-discharge drains
        for half in self.halves:
            for index, stack in self.stacks[half].items():
                x, drain = self.column[index], stack.columns[2][1]
                half.box("Metal1", x - d.strip, drain - d.pad_cap, x + d.strip, self.strip[half].strips[index][3])

        # Take the inverter output to the right spine's contact
        x_clock_b = self.cap_up.columns[0][1]
        upper.box("Metal1", x_clock_b - d.strip, self.cap_up.strips[0][3], x_clock_b + d.strip,
                  self.inverter_p.strips[0][1])
        upper.box("Metal1", self.x_spine[1], self.bar_y - d.strip, x_clock_b, self.bar_y + d.strip)

        # Drop the CS columns to the C_S pads
        lower.box("Metal1", self.x_cs_low - d.strip, self.pad_y, self.x_cs_low + d.strip, self.switch.strips[2][3])
        x_cs_up = self.charge.columns[2][1]
        upper.box("Metal1", x_cs_up - d.strip, self.pad_y - d.pad_cap, self.x_cap_pad + d.strip,
                  self.charge.strips[2][1])

    def route_supplies(self):
        d = self.d
        lower, upper = self.halves

        # Tie the sources to their rails
        for half in self.halves:
            for index, stack in self.stacks[half].items():
                x, source = self.column[index], stack.columns[0][1]
                half.box("Metal1", x - d.strip, 0, x + d.strip, source + d.pad_cap)
        for half, row, indices in ((lower, self.cap_low, (0, 2)), (upper, self.cap_up, (2, 4))):
            for index in indices:
                x = row.columns[index][1]
                half.box("Metal1", x - d.strip, 0, x + d.strip, row.strips[index][3])
        for row, index in ((self.inverter_p, 2), (self.charge, 0)):
            x = row.columns[index][1]
            upper.box("Metal1", x - d.strip, row.strips[index][1], x + d.strip, template.MIDDLE)

    def route_straps(self):
        canvas, d = self.canvas, self.d
        lower, upper = self.halves
        pad_y, height, middle = self.pad_y, template.HEIGHT, template.MIDDLE
        strip = self.strip[lower]

        # Run the select lines out to their crossings, S left and S_N right, with a stripe in
        # both halves; the pins are S below and S_N above
        for half in self.halves:
            half.box("Metal2", self.x_select[0] - d.strap, pad_y - d.strap, self.gate[3] + d.strap, pad_y + d.strap)
            half.box("Metal2", self.gate[5] - d.strap, pad_y - d.strap, self.x_select[1] + d.strap, pad_y + d.strap)
            for x in self.x_select:
                via1(half, x, pad_y, along="y")
                half.box("Metal1", x - d.strip, self.stripe_low, x + d.strip, pad_y)
        for x in self.x_select:
            canvas.box("Metal2", x - d.strap, pad_y - d.strap, x + d.strap, height - pad_y + d.strap)

        # Strap the tail columns over the VDD rail and join them along it
        x_tail = (self.column[0], self.column[8])
        tail_via = strip.strips[0][3] - d.via_cap
        for half in self.halves:
            for x in x_tail:
                via1(half, x, tail_via)
        for x in x_tail:
            canvas.box("Metal2", x - d.strap, tail_via - d.via_cap2, x + d.strap, height - tail_via + d.via_cap2)
        canvas.box("Metal2", x_tail[0] - d.strap, middle - d.strap, x_tail[1] + d.strap, middle + d.strap)

        # Jump from the tail to M2 under the S_N crossing, and repeat the jumper in the upper half
        # and under the S crossing, so that S and S_N see the same tail wiring
        x_switch_tail = self.switch.columns[0][1]
        low = strip.strips[8][1]
        for half in self.halves:
            half.box("Metal1", x_tail[1] - d.strip, low, x_switch_tail + d.strip, low + 2 * d.strip)
            half.box("Metal1", self.mirror(x_switch_tail) - d.strip, low, x_tail[0] + d.strip, low + 2 * d.strip)
        x = self.mirror(x_switch_tail)
        lower.box("Metal1", x - d.strip, self.switch.strips[0][1], x + d.strip, self.switch.strips[0][3])

        # Run the CLK_B spines between the bars
        for x in self.x_spine:
            canvas.box("Metal2", x - d.strap, self.bar_y - d.via_cap2, x + d.strap, height - self.bar_y + d.via_cap2)

        # Strap CS over the VDD rail, with a jog along it
        x_cs_up = self.charge.columns[2][1]
        cs_via = self.switch.strips[2][3] - d.via_cap
        via1(lower, self.x_cs_low, cs_via)
        via1(upper, x_cs_up, cs_via)
        canvas.box("Metal2", self.x_cs_low - d.strap, cs_via - d.via_cap2, self.x_cs_low + d.strap, middle + d.strap)
        canvas.box("Metal2", self.x_cs_low - d.strap, middle - d.strap, x_cs_up + d.strap, middle + d.strap)
        canvas.box("Metal2", x_cs_up - d.strap, middle - d.strap, x_cs_up + d.strap, height - cs_via + d.via_cap2)

    def add_pins(self):
        d = self.d
        lower, upper = self.halves
        low, high = self.stripe_low, self.pad_y
        for half, x in ((lower, self.x_data[0]), (upper, self.x_data[0]), (lower, self.x_data[1]),
                        (upper, self.x_data[1]), (upper, self.x_clock)):
            half.box("Metal1", x - d.strip, low, x + d.strip, high)
        drop_low = self.stacks[lower][4].columns[2][1] - d.pad_cap
        top = self.strip[lower].strips[4][3]
        stage.pins(self.canvas, self.width, {
            "A": (lower, self.x_data[0], low, high),
            "A_N": (upper, self.x_data[0], low, high),
            "B": (lower, self.x_data[1], low, high),
            "B_N": (upper, self.x_data[1], low, high),
            "S": (lower, self.x_select[0], low, high),
            "S_N": (upper, self.x_select[1], low, high),
            "CLK": (upper, self.x_clock, low, high),
            "Q_N": (lower, self.x_out, drop_low, top),
            "Q": (upper, self.x_out, drop_low, top),
        })
