# Device generators

import math

import gdstk


class Canvas:
    """A gdstk cell that draws rectangles on named layers, snapped to the rule grid."""

    def __init__(self, name, rules):
        self.cell = gdstk.Cell(name)
        self.rules = rules

    def box(self, layer, x0, y0, x1, y1):
        snap = self.rules.snap
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = self.rules.layer(layer)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return x0, y0, x1, y1

    def label(self, layer, text, x, y):
        number, datatype = self.rules.layer(layer)
        self.cell.add(gdstk.Label(text, (self.rules.snap(x), self.rules.snap(y)), layer=number, texttype=datatype))


def contact_count(rules, length):
    """Contacts that fit in a line of this length, with Activ or poly enclosure on both ends."""
    usable = length - 2 * rules["Cnt.c"] - rules["Cnt.a"]
    return max(1, math.floor(usable / (rules["Cnt.a"] + rules["Cnt.b"]) + 1e-9) + 1)


def contacts(canvas, x, y0, y1, count=None):
    """A column of contacts centred on x inside Activ from y0 to y1; returns the span the contacts cover."""
    rules = canvas.rules
    size, pitch = rules["Cnt.a"], rules["Cnt.a"] + rules["Cnt.b"]
    count = count or contact_count(rules, y1 - y0)
    span = size + (count - 1) * pitch
    bottom = rules.snap((y0 + y1 - span) / 2)
    for index in range(count):
        y = bottom + index * pitch
        canvas.box("Cont", x - size / 2, y, x + size / 2, y + size)
    return bottom, bottom + span


def contact_strip(canvas, x, y0, y1, count=None):
    """Contacts with their Metal1 strip; returns the strip's box."""
    rules = canvas.rules
    bottom, top = contacts(canvas, x, y0, y1, count)
    half = rules["Cnt.a"] / 2 + rules["M1.c"]
    return canvas.box("Metal1", x - half, bottom - rules["M1.c1"], x + half, top + rules["M1.c1"])


def poly_contact(canvas, x, y, along="y"):
    """A contact on a GatPoly pad, with a Metal1 pad whose end caps run along x or y."""
    rules = canvas.rules
    size = rules["Cnt.a"]
    pad = size / 2 + rules["Cnt.d"]
    canvas.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
    canvas.box("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    side, cap = size / 2 + rules["M1.c"], size / 2 + rules["M1.c1"]
    if along == "y":
        return canvas.box("Metal1", x - side, y - cap, x + side, y + cap)
    return canvas.box("Metal1", x - cap, y - side, x + cap, y + side)


def via1(canvas, x, y, along="y"):
    """Via1 with Metal1 and Metal2 enclosures; the end caps run along x or y on both metals."""
    rules = canvas.rules
    half = rules["V1.a"] / 2
    canvas.box("Via1", x - half, y - half, x + half, y + half)
    side1, cap1 = half + rules["V1.c"], half + rules["V1.c1"]
    side2, cap2 = half + rules["Mn.c"], half + rules["Vn.c1"]
    if along == "y":
        canvas.box("Metal1", x - side1, y - cap1, x + side1, y + cap1)
        canvas.box("Metal2", x - side2, y - cap2, x + side2, y + cap2)
    else:
        canvas.box("Metal1", x - cap1, y - side1, x + cap1, y + side1)
        canvas.box("Metal2", x - cap2, y - side2, x + cap2, y + side2)


class Row:
    """Where a transistor row put its diffusion columns and gates."""

    def __init__(self):
        self.columns = {}
        self.gates = {}
        self.strips = {}
        self.activ = None


def mos_row(canvas, x, y0, width, pattern, contacts_at=None, align=None):
    """A row of transistors on one Activ strip, left to right from x.

    pattern alternates diffusion and gate entries, starting and ending on diffusion.
    A diffusion entry is a net name for a contacted column, or (name, before, after) to
    widen the column on each side.
    A gate entry is (name, length). Columns and gates are keyed by position index.
    contacts_at maps a diffusion index to (count, side), with side 'low' or 'high', to
    put fewer contacts at one end of the column.
    align = (index, x) places the row so that that column's centre lies at x instead.
    """
    rules = canvas.rules
    contacts_at = contacts_at or {}
    if align is not None:
        index, target = align
        x = rules.snap(target - walk(rules, pattern, 0.0)[0][index][1])
    row = Row()
    columns, gates, end = walk(rules, pattern, x)
    row.columns = {index: (name, rules.snap(centre)) for index, (name, centre) in columns.items()}
    row.gates = {index: (name, rules.snap(centre), length) for index, (name, centre, length) in gates.items()}
    row.activ = canvas.box("Activ", x, y0, end, y0 + width)

    # Gates cross the strip with the end cap on both sides
    for name, centre, length in row.gates.values():
        canvas.box("GatPoly", centre - length / 2, y0 - rules["Gat.c"], centre + length / 2, y0 + width + rules["Gat.c"])

    # Contact columns with their Metal1 strips
    for index, (name, centre) in row.columns.items():
        low, high, count = y0, y0 + width, None
        if index in contacts_at:
            count, side = contacts_at[index]
            span = 2 * rules["Cnt.c"] + rules["Cnt.a"] + (count - 1) * (rules["Cnt.a"] + rules["Cnt.b"])
            low, high = (y0, y0 + span) if side == "low" else (y0 + width - span, y0 + width)
        row.strips[index] = contact_strip(canvas, centre, low, high, count)
    return row


def walk(rules, pattern, x):
    """Column and gate centres of a row pattern whose Activ starts at x, and where the Activ ends."""
    columns, gates, cursor = {}, {}, x
    half = rules["Cnt.a"] / 2
    for index, entry in enumerate(pattern):
        if index % 2 == 0:
            name, wide_before, wide_after = entry if isinstance(entry, tuple) else (entry, 0.0, 0.0)
            before = rules["Cnt.c"] if index == 0 else rules["Cnt.f"] + wide_before
            after = rules["Cnt.c"] if index == len(pattern) - 1 else rules["Cnt.f"] + wide_after
            centre = cursor + before + half
            columns[index] = (name, centre)
            cursor = centre + half + after
        else:
            name, length = entry
            gates[index] = (name, cursor + length / 2, length)
            cursor += length
    return columns, gates, cursor


def mos_cap(canvas, x, y0, width, length, fingers, gate, terminal):
    """A MOS capacitor: gate fingers between diffusion columns that all belong to one terminal."""
    pattern = [terminal]
    for _ in range(fingers):
        pattern += [(gate, length), terminal]
    return mos_row(canvas, x, y0, width, pattern)


def mos_stack(canvas, x, y0, width, pattern):
    """A row of transistors turned on its side: one Activ strip centred on x, bottom to top from y0.

    pattern is as for mos_row, with gates running along x. Columns and gates hold y centres,
    and each diffusion gets one row of contacts without a Metal1 strip.
    """
    rules = canvas.rules
    row = Row()
    columns, gates, end = walk(rules, pattern, y0)
    row.columns = {index: (name, rules.snap(centre)) for index, (name, centre) in columns.items()}
    row.gates = {index: (name, rules.snap(centre), length) for index, (name, centre, length) in gates.items()}
    row.activ = canvas.box("Activ", x - width / 2, y0, x + width / 2, end)

    # Gates cross the strip with the end cap on both sides
    for name, centre, length in row.gates.values():
        canvas.box("GatPoly", x - width / 2 - rules["Gat.c"], centre - length / 2,
                   x + width / 2 + rules["Gat.c"], centre + length / 2)

    # One row of contacts for each diffusion
    size, pitch = rules["Cnt.a"], rules["Cnt.a"] + rules["Cnt.b"]
    count = contact_count(rules, width)
    left = rules.snap(x - (size + (count - 1) * pitch) / 2)
    for name, centre in row.columns.values():
        for index in range(count):
            canvas.box("Cont", left + index * pitch, centre - size / 2, left + index * pitch + size, centre + size / 2)
    return row
