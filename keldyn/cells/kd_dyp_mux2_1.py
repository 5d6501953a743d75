# kd_dyp_mux2_1: P-type DyCML 2:1 multiplexer

from keldyn.cells import p_mux


def build(rules):
    return p_mux.build(rules, "kd_dyp_mux2_1")


PINS = p_mux.PINS
