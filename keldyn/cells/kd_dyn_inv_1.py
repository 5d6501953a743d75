# kd_dyn_inv_1: N-type DyCML inverter

from keldyn.cells import n_stage


def build(rules):
    # A discharges Q, so Q = !A in evaluation
    return n_stage.build("kd_dyn_inv_1", rules, left_input="A_N", right_input="A")


PINS = n_stage.PINS
