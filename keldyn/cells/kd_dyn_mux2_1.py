# kd_dyn_mux2_1: N-type DyCML 2:1 multiplexer

from keldyn.cells import n_mux


def build(rules):
    return n_mux.build(rules)


PINS = n_mux.PINS
