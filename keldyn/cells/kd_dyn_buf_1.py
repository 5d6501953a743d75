# kd_dyn_buf_1: N-type DyCML buffer

from keldyn.cells import n_stage


def build(rules):
    # A discharges Q_N, so Q = A in evaluation
    return n_stage.build("kd_dyn_buf_1", rules, left_input="A", right_input="A_N")


PINS = n_stage.PINS
