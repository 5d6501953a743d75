# Limits for the C_S sizing study's tests: two corners, two benches and the rows that read them

kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.20
temp = 25
params = {tclk = 2e-9}

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
params = {tclk = 4e-9}

[[bench]]
name = "swing"
deck = "benches/swing.sp"

[[bench]]
name = "nora"
deck = "benches/nora.sp"

[[spec]]
name = "n_low_inv_q"
figure = "swing.inv_q_low"
max = 0.40
corners = ["typ_1p20V_25C"]
at = {cextra = [0, 6e-15]}

[[spec]]
name = "n_low_slow_inv_q"
figure = "swing.inv_q_low"
max = 0.30
corners = ["slow_1p08V_125C"]
at = {temp = [-40, 125], cextra = [0, 6e-15]}

[[spec]]
name = "n_low_slow_inv_q_mismatch"
figure = "swing.inv_q_low"
max = 0.30
samples = 30
corners = ["slow_1p08V_125C"]
at = {temp = 125, cextra = 0}

[[spec]]
name = "p_diff_typ"
figure = "nora.p_diff"
min = 0.20
corners = ["typ_1p20V_25C"]
at = {cextra = [0, 14.583e-15], pextra = 0}
