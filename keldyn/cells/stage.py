# Drawing shared by the N-type and P-type stages

import math

from keldyn import template

PINS = {"A": "INPUT", "A_N": "INPUT", "CLK": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT",
        "VDD": "INOUT", "VSS": "INOUT"}
MUX_PINS = {"A": "INPUT", "A_N": "INPUT", "B": "INPUT", "B_N": "INPUT", "S": "INPUT", "S_N": "INPUT",
            "CLK": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


class Spacing:
    """Half-widths and clearances that both stages place their wires with."""

    def __init__(self, rules, length):
        self.half_cont = rules["Cnt.a"] / 2
        self.strip = self.half_cont + rules["M1.c"]
        self.pad = self.half_cont + rules["Cnt.d"]
        self.pad_cap = self.half_cont + rules["M1.c1"]
        self.via_side = rules["V1.a"] / 2 + rules["V1.c"]
        self.via_cap = rules["V1.a"] / 2 + rules["V1.c1"]
        self.via_cap2 = rules["V1.a"] / 2 + rules["Vn.c1"]
        self.strap = rules["Mn.a"] / 2

        # From a contact column's centre to the centre of the gate beside it
        self.to_contact = length / 2 + rules["Cnt.f"] + self.half_cont

        # Column widening that puts a gate one Metal2 track from its column
        self.track_clear = rules.snap(template.TRACK_X - self.to_contact)


def landing(canvas, x, y, width=None):
    """A Metal1 patch that meets the Metal1 minimum area by itself, square or of the given width."""
    rules = canvas.rules
    if width is None:
        side = math.ceil(math.sqrt(rules["M1.d"]) / rules.grid - 1e-9) * rules.grid
        canvas.box("Metal1", x - side / 2, y - side / 2, x + side / 2, y + side / 2)
        return
    height = math.ceil(rules["M1.d"] / width / rules.grid - 1e-9) * rules.grid
    canvas.box("Metal1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def pins(canvas, width, stripes):
    """Signal pins as vertical Metal1 stripes, given as net: (half, x, low, high), and the three rails."""
    half_width = canvas.rules["Cnt.a"] / 2 + canvas.rules["M1.c"]
    for net, (half, x, low, high) in stripes.items():
        half.box("Metal1_pin", x - half_width, low, x + half_width, high)
        half.label("Metal1_text", net, x, (low + high) / 2)
    for net, y in (("VSS", 0.0), ("VDD", template.MIDDLE), ("VSS", template.HEIGHT)):
        canvas.box("Metal1_pin", 0, y - template.RAIL_WIDTH / 2, width, y + template.RAIL_WIDTH / 2)
        canvas.label("Metal1_text", net, width / 2, y)
