# Setup and hold of the CMOS inputs, by bisection inside one ngspice run for each pair and check

from keldyn.characterize import arcs, spice
from keldyn.characterize.cells import N_DROP, P_HIGH, P_LOW

SETTLE = 0.3e-9

# The lightest load of the tables: a held output sags, or a P output is pulled up, most when it carries least
LOAD = 1e-15

# A held output may sag this far below VDD, as the cells' levels allow
SAG = 0.05

# Added to the last working offset, the largest width of the last bracket
MARGIN = 5e-12

# Window of each search: (offset that fails, offset that works). A multiplexer first discharges or
# charges the inner node of the selected pair, and a P stage evaluates slowly, so their inputs may
# still move well into evaluation; their setup window reaches to the end of evaluation
WINDOWS = {"setup_rising": (-0.3e-9, 0.5e-9), "hold_falling": (-0.5e-9, 0.3e-9)}

# Largest last step of a bisection
RESOLUTION = 5e-12

# A late edge moves supply charge across the rising CLK edge, out of the period before it and into
# the period it starts. The charge from that edge on may differ from an early edge's by this much,
# a quarter of the spread limit of 0.1 fC, so that the two periods' shifts and the nominal spread
# (under 0.05 fC in every bench) stay within the limit together
CHARGE_SHIFT = 0.025e-15

# Tolerance and longest time step of the trials. A hold trial judges levels only, and its longer step
# moved the held level by 1.5 mV near the limit; reltol 1e-3 moved it by 9 mV there, so both keep
# reltol 1e-4. A setup trial also judges a charge difference of 0.025 fC
RELTOL = {"setup_rising": 1e-4, "hold_falling": 1e-4}
STEP = {"setup_rising": 20e-12, "hold_falling": 50e-12}

# The supply charge is integrated on this capacitor, so that 1 V is 1 fC
INTEGRATOR = 1e-15

# Time after the falling CLK edge for the precharge to restore what the evaluation took
RECHARGE = 0.3e-9

# Half-widths of the brackets started from neighbouring grid points: a first guess from one
# neighbour carries a share of the edge difference, an extrapolation from two or three carries a
# fixed part and a share of the step it predicts
GUESS = 8e-12
GUESS_SHARE = 0.5
STEP_SHARE = 0.1
SUM_GUESS = 12e-12

# A late edge can change the supply charge in a band of offsets above a working one (a select edge
# that meets a slow CLK edge), so a setup must also hold at these offsets above the edge found
GUARDS = (100e-12,)

# The pair's two edges: the falling edge's table starts at each point from the rising edge's value
# within this half-width
EDGES = ("rise", "fall")
SIBLING_GUESS = 6e-12


def wide(cell):
    return cell.kind == "p" or len(cell.pairs) > 1


def window(cell, kind, corner):
    if kind == "setup_rising" and wide(cell):
        return -corner.tclk / 2, WINDOWS[kind][1]
    return WINDOWS[kind]


def low_limit(corner):
    """Highest N low level at the end of evaluation, as the interface budget gives it."""
    return corner.nlow


def verdict(corner, kind="n"):
    """ngspice expression that is 1 when the held output kept its level and the other switched far enough."""
    if kind == "p":
        return f"(held <= {P_LOW:.6g}) & (final >= {P_HIGH:.6g})"
    return f"(held >= {corner.vdd - SAG:.6g}) & (final <= {low_limit(corner):.6g})"


def charge_verdict():
    """ngspice expression that is 1 when the cycle's supply charge lies within CHARGE_SHIFT of the early edge's."""
    return f"(abs(charge - k_reference) <= {CHARGE_SHIFT / INTEGRATOR:.6g})"


class Point:
    """Times of one grid point's trial, from the CLK and data edges (full ramps)."""

    def __init__(self, cell, kind, corner, clock, data):
        self.clock, self.data = clock, data
        if kind == "setup_rising":
            self.rise = SETTLE + data + window(cell, kind, corner)[1] - clock / 2
        else:
            self.rise = SETTLE

        # CLK is high for half the rated period between its 50 % points
        self.fall = self.rise + corner.tclk / 2
        self.middle = self.fall + clock / 2
        self.low = self.fall + 0.9 * clock
        self.stop = self.fall + clock + RECHARGE if kind == "setup_rising" else self.low + 20e-12

    def start(self, kind):
        """ngspice expression of the data edge's start for the offset in k_offset."""
        if kind == "setup_rising":
            return f"{self.rise + self.clock / 2 - self.data / 2:.6g} - k_offset"
        return f"{self.middle - self.data / 2:.6g} + k_offset"


def judged(cell, pair, kind, edge):
    """The output that must evaluate and the one that must hold, for the value the check protects."""
    value = int(edge == "rise") if kind == "setup_rising" else int(edge == "fall")
    evaluated = cell.switched(cell.selects.get(pair, {}) | {pair: value})
    held = next(output for output in cell.outputs if output != evaluated)
    return evaluated.lower(), held.lower()


def side_sources(cell, pair, corner, point):
    """PWL of each side pin: CMOS pairs held, driven pairs falling to the corner's N low level as CLK rises."""
    vdd = corner.vdd
    high = vdd - N_DROP
    shapes = {}
    for pin, volts in arcs.levels(cell, cell.selects.get(pair, {}), corner).items():
        pair_of_pin = pin[:-2] if pin.endswith("_N") else pin
        if pair_of_pin in cell.driven and volts < high:
            shapes[pin] = (f"0 {high:.6g} {point.rise:.6g} {high:.6g} {point.rise + point.clock:.6g} "
                           f"{low_limit(corner):.6g}")
        else:
            shapes[pin] = f"0 {volts:.6g} 1 {volts:.6g}"
    return shapes


def grid(clocks, datas, edge, sibling=None):
    """Grid points of one edge's table in search order, each with the earlier points that predict it.

    Each entry is (row, column, terms, width): terms are (weight, (edge, row, column)) pairs whose sum
    is the guess, or None for a search of the whole window, and width is the bracket's half-width as
    an ngspice expression. A table whose sibling (the pair's other edge) is known takes the sibling's
    value at every point. Otherwise the first point of the first and of every later row but the
    second searches the whole window, along the first row a point follows its neighbour or
    extrapolates from the two before it, the second row starts from the first, and every other point
    takes its row neighbour plus the change that the row above showed between the same two columns.
    """
    points = []
    for row in range(len(clocks)):
        for column in range(len(datas)):
            if sibling is not None:
                points.append((row, column, [(1, (sibling, row, column))], f"{SIBLING_GUESS:.6g}"))
                continue
            if row == 0 and column == 0:
                points.append((row, column, None, None))
                continue
            if row > 0 and column > 0:
                terms = [(1, (edge, row, column - 1)), (1, (edge, row - 1, column)), (-1, (edge, row - 1, column - 1))]
                points.append((row, column, terms, f"{SUM_GUESS:.6g}"))
                continue

            # Down the first column past the second row the CLK edge grows too much to extrapolate
            if column == 0 and row > 1:
                points.append((row, column, None, None))
                continue

            # Along an edge of the grid: the one or two points before, by edge time
            edges, index = (datas, column) if row == 0 else (clocks, row)
            before = (edge, row, column - 1) if row == 0 else (edge, row - 1, column)
            step = edges[index] - edges[index - 1]
            if index == 1:
                points.append((row, column, [(1, before)], f"{GUESS + GUESS_SHARE * step:.6g}"))
                continue
            earlier = (edge, row, column - 2) if row == 0 else (edge, row - 2, column)
            ratio = step / (edges[index - 1] - edges[index - 2])
            width = f"{GUESS:.6g} + {STEP_SHARE:.6g} * abs(k_guess - {name(before)})"
            points.append((row, column, [(1 + ratio, before), (-ratio, earlier)], width))
    return points


def name(key):
    return f"k_{key[0]}{key[1]}_{key[2]}"


class Edge:
    """The control lines that search one edge's table of one pair."""

    def __init__(self, cell, pair, kind, edge, corner):
        self.cell, self.pair, self.kind, self.edge, self.corner = cell, pair, kind, edge, corner
        self.vdd = corner.vdd
        self.old, self.new = (0.0, self.vdd) if edge == "rise" else (self.vdd, 0.0)
        self.evaluated, self.held = judged(cell, pair, kind, edge)
        self.failing_end, self.working_end = window(cell, kind, corner)
        self.setup = kind == "setup_rising"

    def trial(self, point, checks_charge):
        """Lines of one trial with the pair's edge at k_offset, leaving 1 or 0 in k_works."""
        vdd, old, new, pin = self.vdd, self.old, self.new, self.pair.lower()
        extreme = "MIN" if self.cell.kind == "n" else "MAX"
        found = [
            f"let k_start = {point.start(self.kind)}",
            f"let k_stop = k_start + {point.data:.6g}",
            f"alter @v{pin}[pwl] = [ 0 {old} $&k_start {old} $&k_stop {new} ]",
            f"alter @v{pin}_n[pwl] = [ 0 {vdd - old} $&k_start {vdd - old} $&k_stop {vdd - new} ]",
            f"tran 2p {point.stop:.6g} 0 {STEP[self.kind]:.6g}",
            f"meas tran held {extreme} v({self.held}) FROM={point.rise:.6g} TO={point.low:.6g}",
            f"meas tran final FIND v({self.evaluated}) AT={point.middle:.6g}",
        ]
        test = verdict(self.corner, self.cell.kind)
        if self.setup:
            found += [f"meas tran charge_start FIND v(charge) AT={point.rise + point.clock / 2:.6g}",
                      f"meas tran charge_end FIND v(charge) AT={point.stop - 1e-12:.6g}",
                      "let charge = charge_end - charge_start", "set k_charge = $&charge"]
            if checks_charge:
                test = f"{test} & {charge_verdict()}"
        return found + [f"let verdict = {test}", "set works = $&verdict", "destroy all", "let k_works = $works"]

    def bisect(self, point):
        return [f"while k_working - k_failing gt {RESOLUTION:.6g}", "let k_offset = (k_failing + k_working) / 2"] + \
            self.trial(point, self.setup) + [
                "if k_works gt 0.5", "let k_working = k_offset", "let k_seen_work = 1",
                "else", "let k_failing = k_offset", "let k_seen_fail = 1", "end", "end"]

    def check_end(self, point, end, works):
        """Try one end of the window; where its verdict is not the expected one, set a status and end the search."""
        status = 2 if works else 1
        test = "k_works lt 0.5" if works else "k_works gt 0.5"
        return [f"let k_offset = {end:.6g}"] + self.trial(point, self.setup) + [
            f"if {test}", f"set k_status = {status}", "let k_working = k_failing", "end"]

    def walk_up(self, point):
        """From a failing k_failing, step up with doubling steps until a trial works or the window ends."""
        end = self.working_end
        return [f"let k_step = {GUESS:.6g}", "let k_found = 0", "while k_found lt 0.5",
                "let k_offset = k_failing + k_step", f"if k_offset gt {end:.6g}", f"let k_offset = {end:.6g}",
                "end"] + self.trial(point, self.setup) + [
            "if k_works gt 0.5", "let k_working = k_offset", "let k_found = 1",
            "else", "let k_failing = k_offset", "let k_step = 2 * k_step",
            f"if k_offset gt {end - 1e-15:.6g}", "set k_status = 2", "let k_working = k_offset",
            "let k_found = 1", "end", "end", "end"]

    def walk_down(self, point):
        """From a working k_working, step down with doubling steps until a trial fails or the window ends."""
        end = self.failing_end
        return [f"let k_step = {GUESS:.6g}", "let k_found = 0", "while k_found lt 0.5",
                "let k_offset = k_working - k_step", f"if k_offset lt {end:.6g}", f"let k_offset = {end:.6g}",
                "end"] + self.trial(point, self.setup) + [
            "if k_works gt 0.5", "let k_working = k_offset", "let k_step = 2 * k_step",
            f"if k_offset lt {end + 1e-15:.6g}", "set k_status = 1", "let k_failing = k_offset",
            "let k_found = 1", "end",
            "else", "let k_failing = k_offset", "let k_found = 1", "end", "end"]

    def guards(self, point):
        """Offsets above the edge found, where a setup trial must still work; past one that fails, search again."""
        found = []
        for guard in GUARDS:
            found += [f"let k_offset = k_working + {guard:.6g}", f"if k_offset lt {self.working_end:.6g}"]
            found += self.trial(point, self.setup) + ["if k_works lt 0.5", "let k_failing = k_offset"]
            found += self.walk_up(point) + self.bisect(point) + ["end", "end"]
        return found

    def lines(self, clocks, datas, sibling):
        """Every point of the table, searched in the order of grid()."""
        cell, pair, kind, corner, vdd = self.cell, self.pair, self.kind, self.corner, self.vdd
        found = []
        reference = None
        for row, column, terms, width in grid(clocks, datas, self.edge, sibling):
            point = Point(cell, kind, corner, clocks[row], datas[column])
            found.append(f"alter @vclk[pwl] = [ 0 0 {point.rise:.6g} 0 {point.rise + point.clock:.6g} {vdd} "
                         f"{point.fall:.6g} {vdd} {point.fall + point.clock:.6g} 0 ]")
            for pin, shape in side_sources(cell, pair, corner, point).items():
                found.append(f"alter @v{pin.lower()}[pwl] = [ {shape} ]")
            found += ["set k_status = 0", "let k_seen_work = 0", "let k_seen_fail = 0"]
            if terms is None:
                found += [f"let k_failing = {self.failing_end:.6g}", f"let k_working = {self.working_end:.6g}"]

            # The charge of an early edge, at the start of each CLK edge's row; at a first point it is
            # also the trial of the window's working end
            if self.setup and row != reference:
                reference = row
                found += [f"let k_offset = {self.working_end:.6g}"] + self.trial(point, False)
                found += ["let k_reference = $k_charge", "if k_works lt 0.5", "set k_status = 2"]
                found += ["let k_working = k_failing"] if terms is None else []
                found += ["end", f"echo reference {self.edge} {row} = $k_charge"]

            if terms is None:
                # The whole window, both ends tried first
                found += self.check_end(point, self.failing_end, False)
                if not self.setup:
                    found += self.check_end(point, self.working_end, True)
                found += self.bisect(point)
            else:
                guess = " + ".join(f"({weight:.6g}) * {name(key)}" for weight, key in terms)
                found += [f"let k_guess = {guess}", f"let k_width = {width}",
                          "let k_failing = k_guess - k_width", "let k_working = k_guess + k_width"]
                found += self.bisect(point)

                # Every trial failed, or every trial worked: the edge lies outside the bracket
                found += ["if k_seen_work lt 0.5"] + self.walk_up(point) + self.bisect(point) + ["end"]
                found += ["if k_seen_fail lt 0.5"] + self.walk_down(point) + self.bisect(point) + ["end"]
            if self.setup:
                found += self.guards(point)
            found += [f"let {name((self.edge, row, column))} = k_working",
                      f"echo point {self.edge} {row} {column} = $&k_working $k_status"]
        return found


def deck(cell, pair, kind, corner, temp, clocks, datas):
    """One run that searches every grid point of both edges' tables, each bracket started from its neighbours.

    Each trial checks the outputs, and for a setup check also the cycle's supply charge against a
    reference trial with the edge at the window's working end, one for each CLK edge. A bisection
    halves its bracket until it is RESOLUTION wide or less. The rising edge's table is searched first,
    and the falling edge's starts from it at every point.
    """
    vdd = corner.vdd
    true, complement = pair.lower(), f"{pair.lower()}_n"
    lines = spice.bench(f"{cell.name} {pair} {kind} at {corner.name}, {temp} C", corner, temp, cell.name,
                        [port.lower() for port in cell.ports], RELTOL[kind]) + [
        "vclk clk 0 pwl(0 0 1 0)",
        f"v{true} {true} 0 pwl(0 0 1 0)",
        f"v{complement} {complement} 0 pwl(0 {vdd} 1 {vdd})",
    ]
    sides = side_sources(cell, pair, corner, Point(cell, kind, corner, clocks[0], datas[0]))
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl({shape})" for pin, shape in sides.items()]
    lines += [f"cq q 0 {LOAD}", f"cq_n q_n 0 {LOAD}"]

    # The supply's charge on a capacitor: the source's current flows out of the node as it delivers
    if kind == "setup_rising":
        lines += ["fcharge charge 0 vvdd 1", f"ccharge charge 0 {INTEGRATOR}", "rcharge charge 0 1e12",
                  ".ic v(charge)=0"]
    lines.append(".control")
    for edge, sibling in zip(EDGES, (None,) + EDGES[:-1]):
        lines += Edge(cell, pair, kind, edge, corner).lines(clocks, datas, sibling)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def table(printed, cell, pair, kind, edge, corner, clocks, datas):
    """Setup or hold of every grid point of one edge from a run's output, with the margin; a point in doubt stops it."""
    pin = pair if edge == "rise" else f"{pair}_N"
    where = f"{cell.name} pin {pin} ({pair} {edge}) {kind} at {corner.name}"
    found = {}
    for line in printed.splitlines():
        words = line.split()
        if len(words) == 7 and words[0] == "point" and words[1] == edge and words[4] == "=":
            try:
                row, column, value, status = int(words[2]), int(words[3]), float(words[5]), int(words[6])
            except ValueError as error:
                raise spice.SpiceError(f"{where}: unreadable result {line!r}") from error
            found[(row, column)] = (value, status)
    failing_end, working_end = window(cell, kind, corner)
    values = {}
    for row, clock in enumerate(clocks):
        for column, data in enumerate(datas):
            if (row, column) not in found:
                raise spice.SpiceError(f"{where}: no result for CLK edge {clock * 1e12:.0f} ps and data edge "
                                       f"{data * 1e12:.0f} ps")
            value, status = found[(row, column)]
            edges = f"CLK edge {clock * 1e12:.0f} ps, data edge {data * 1e12:.0f} ps"
            if status == 1:
                raise spice.SpiceError(f"{where}: works even at {failing_end * 1e12:.0f} ps ({edges})")
            if status == 2:
                raise spice.SpiceError(f"{where}: no offset up to {working_end * 1e12:.0f} ps works ({edges})")
            if status != 0:
                raise spice.SpiceError(f"{where}: unknown status {status}")
            values[(clock, data)] = value + MARGIN
    return values


def search(folder, cell, pair, kind, corner, temp, clocks, datas):
    """Least working offset at every grid point of both edges, in seconds with the margin, keyed by edge and
    then by (CLK edge, data edge)."""
    printed = spice.run(deck(cell, pair, kind, corner, temp, clocks, datas), folder)
    return {edge: table(printed, cell, pair, kind, edge, corner, clocks, datas) for edge in EDGES}
