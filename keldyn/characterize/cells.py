# What the characteriser knows of each row cell

import itertools
from dataclasses import dataclass, field

# The N-type high level's distance below VDD that a P-type data input sees, from the interface
# budget (V); its low level is the corner's nlow
N_DROP = 0.05

# P-type output levels of the interface budget (V): the highest low and the lowest high
P_LOW = 0.05
P_HIGH = 0.25


@dataclass(frozen=True)
class Cell:
    """A DyCML cell with input pairs, one clock and the outputs Q and Q_N.

    An N-type cell (kind "n") holds its outputs at VDD while CLK is low and discharges one of them in
    evaluation. A P-type cell (kind "p") holds them at VSS and charges one. terms gives, for each
    output, the input values (of the true pins) under which it switches. Pairs in driven come from
    N-type outputs: both pins rest high and one falls in evaluation, and they carry delay arcs. The
    other pairs are CMOS, switch together and carry setup and hold. selects gives, for each pair, the
    values of the other pairs that put it in control of the outputs; None is a driven pair at rest.
    """
    name: str
    kind: str
    pairs: tuple
    terms: dict
    driven: tuple = ()
    selects: dict = field(default_factory=dict)
    toggle: str = "A"

    @property
    def ports(self):
        return [pin for pair in self.pairs for pin in (pair, f"{pair}_N")] + ["CLK", "Q", "Q_N", "VDD", "VSS"]

    @property
    def outputs(self):
        return list(self.terms)

    @property
    def checked(self):
        return [pair for pair in self.pairs if pair not in self.driven]

    def base(self):
        """The vector that the load limit, capacitance and leakage start from."""
        values = {pair: None if pair in self.driven else 0 for pair in self.pairs}
        return values | self.selects.get(self.toggle, {}) | {self.toggle: 1}

    def switched(self, values):
        """The output that switches in evaluation under these values, or None."""
        found = [output for output, terms in self.terms.items()
                 if any(all(values.get(pair) == value for pair, value in term.items()) for term in terms)]
        if len(found) > 1:
            raise ValueError(f"{self.name}: {values} switches both outputs")
        return found[0] if found else None

    def sides(self, term):
        """The vectors that the term allows, the term's pairs at its values and the rest free.

        A driven pair outside the term is taken as fallen only: at rest its inner node shares no
        charge with C_S, and the P multiplexer then evaluates in about half the time.
        """
        free = [pair for pair in self.pairs if pair not in term]
        return [dict(term) | dict(zip(free, values)) for values in itertools.product((0, 1), repeat=len(free))]

    # Liberty expressions

    def high(self, pair, value):
        """The pin of a pair that is high, for a CMOS value or a driven pair that has fallen."""
        return pair if value else f"{pair}_N"

    def literals(self, values, true_first=False):
        """Liberty literals of a vector: a CMOS pair as 'A & !A_N', a driven pair at rest as 'A & A_N'."""
        words = []
        for pair, value in values.items():
            if value is None:
                words += [pair, f"{pair}_N"]
                continue
            high, low = self.high(pair, value), self.high(pair, 1 - value)
            words += [f"!{low}", high] if true_first and low == pair else [high, f"!{low}"]
        return words

    def function(self, output):
        """Q and Q_N in both phases, in the pins that drive the switching devices."""
        join = " & " if self.kind == "n" else " & !"
        terms = [join.join(self.high(pair, value) if self.kind == "n" else self.high(pair, 1 - value)
                           for pair, value in term.items()) for term in self.terms[output]]
        if self.kind == "p":
            terms = [f"!{term}" for term in terms]
        body = terms[0] if len(terms) == 1 else f"({' | '.join(terms)})"
        return f"!(CLK & {body})" if self.kind == "n" else f"CLK & {body}"

    def falling(self, term):
        """The pin of the term's driven pair that falls, and the term's other literals with its partner."""
        pair = next(pair for pair in term if pair in self.driven)
        pin = self.high(pair, 1 - term[pair])
        others = {other: value for other, value in term.items() if other != pair}
        rest = [self.high(pair, term[pair])] + self.literals(others)
        return pin, rest


def when(words):
    return " & ".join(words)


def sdf_condition(words):
    return " && ".join(f"{word[1:]} == 1'b0" if word.startswith("!") else f"{word} == 1'b1" for word in words)


CELLS = {cell.name: cell for cell in [
    Cell("kd_dyn_inv_1", "n", ("A",), {"Q": [{"A": 1}], "Q_N": [{"A": 0}]}),
    Cell("kd_dyn_buf_1", "n", ("A",), {"Q": [{"A": 0}], "Q_N": [{"A": 1}]}),
    Cell("kd_dyn_mux2_1", "n", ("A", "B", "S"),
         {"Q": [{"A": 0, "S": 0}, {"B": 0, "S": 1}], "Q_N": [{"A": 1, "S": 0}, {"B": 1, "S": 1}]},
         selects={"A": {"S": 0, "B": 0}, "B": {"S": 1, "A": 0}, "S": {"A": 0, "B": 1}}),
    Cell("kd_dyp_inv_1", "p", ("A",), {"Q": [{"A": 0}], "Q_N": [{"A": 1}]}, driven=("A",)),
    Cell("kd_dyp_mux2_1", "p", ("A", "B", "S"),
         {"Q": [{"A": 1, "S": 0}, {"B": 1, "S": 1}], "Q_N": [{"A": 0, "S": 0}, {"B": 0, "S": 1}]},
         driven=("A", "B"), selects={"A": {"S": 0, "B": None}, "B": {"S": 1, "A": None}, "S": {"A": 0, "B": 1}}),
]}
