# Double-height cell template

from keldyn.devices import Canvas, contacts

SITE = "kd_dh"
SITE_WIDTH = 0.48
HEIGHT = 7.56
MIDDLE = 3.78
RAIL_WIDTH = 0.44
NWELL = (1.75, 5.81)
TRACK_Y = 0.42
TRACK_X = 0.48


class Half(Canvas):
    """Draws in lower-half coordinates; the upper half is the mirror image about the VDD rail."""

    def __init__(self, canvas, upper):
        self.cell = canvas.cell
        self.rules = canvas.rules
        self.upper = upper

    def y(self, y):
        return HEIGHT - y if self.upper else y

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = super().box(layer, x0, self.y(y0), x1, self.y(y1))
        return (x0, self.y(y1), x1, self.y(y0)) if self.upper else (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        super().label(layer, text, x, self.y(y))


class Geometry:
    """Row limits of one half, in lower-half coordinates, derived from the rule table."""

    def __init__(self, rules):
        self.tap = rules["Cnt.a"] / 2 + rules["Cnt.c"]
        self.psd_tap = self.tap + rules["pSD.c1"]

        # NMOS between the substrate tap's pSD and the NWell edge
        self.nmos_low = self.psd_tap + rules["pSD.j"]
        self.nmos_high = NWELL[0] - rules["NW.d"]

        # PMOS between the NWell edge and the pSD edge below the NWell tap
        self.psd_low = NWELL[0]
        self.psd_high = MIDDLE - self.tap - rules["pSD.d1"]
        self.pmos_low = NWELL[0] + rules["NW.c"]
        self.pmos_high = min(self.psd_high - rules["pSD.i"], MIDDLE - self.tap - rules["Act.b"])

        # Gate contacts sit in the gap between the rows
        self.gap = rules.snap((self.nmos_high + self.pmos_low) / 2)

        # Activ keeps clear of the cell sides
        self.nmos_margin = rules.snap(rules["Act.b"] / 2 + rules.grid)
        self.pmos_margin = rules["pSD.c"]


def frame(name, rules, sites):
    """A cell outline with rails, taps, wells and implant; returns the canvas, width and halves."""
    canvas = Canvas(name, rules)
    width = round(sites * SITE_WIDTH, 3)
    geometry = Geometry(rules)
    tap = geometry.tap

    # Rails
    for y in (0.0, MIDDLE, HEIGHT):
        canvas.box("Metal1", 0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)

    # Substrate taps under VSS and the NWell tap under VDD, contacted on every site
    for y in (0.0, MIDDLE, HEIGHT):
        canvas.box("Activ", 0, y - tap, width, y + tap)
        for site in range(sites):
            x = (site + 0.5) * SITE_WIDTH
            contacts(canvas, x, y - tap, y + tap, count=1)
    for y in (0.0, HEIGHT):
        canvas.box("pSD", -rules["pSD.c1"], y - geometry.psd_tap, width + rules["pSD.c1"], y + geometry.psd_tap)

    # NWell band and the PMOS implant on both sides of the VDD tap
    canvas.box("NWell", -rules["NW.e"], NWELL[0], width + rules["NW.e"], NWELL[1])
    for half in (Half(canvas, False), Half(canvas, True)):
        half.box("pSD", 0, geometry.psd_low, width, geometry.psd_high)

    # Outline
    canvas.box("prBoundary", 0, 0, width, HEIGHT)
    return canvas, width, geometry


def halves(canvas):
    return Half(canvas, False), Half(canvas, True)
