# What the characteriser knows of each row cell

from dataclasses import dataclass, field

PORTS = ["A", "A_N", "CLK", "Q", "Q_N", "VDD", "VSS"]


@dataclass
class NCell:
    """An N-type cell: each output discharges in evaluation when its input is 1."""
    name: str
    inputs: dict = field(default_factory=dict)   # output: the input that discharges it

    def function(self, output):
        return f"!(CLK & {self.inputs[output]})"

    def other(self, pin):
        return "A_N" if pin == "A" else "A"


CELLS = {
    "kd_dyn_inv_1": NCell("kd_dyn_inv_1", {"Q": "A", "Q_N": "A_N"}),
    "kd_dyn_buf_1": NCell("kd_dyn_buf_1", {"Q": "A_N", "Q_N": "A"}),
}
