# kd_dyp_inv_1: P-type DyCML inverter

from keldyn.cells import p_stage


def build(rules):
    # A low charges Q, so Q = !A in evaluation
    return p_stage.build("kd_dyp_inv_1", rules, left_input="A_N", right_input="A")


PINS = p_stage.PINS
