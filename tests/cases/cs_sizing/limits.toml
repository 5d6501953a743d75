# Limits for the C_S sizing study's tests: four corners, two benches and the rows that read them

kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.20
temp = 25
params = {tclk = 2e-9, nlow = 0.40}

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
params = {tclk = 2e-9, nlow = 0.30}

[[corner]]
name = "slow_1p08V_m40C"
process = "ss"
vdd = 1.08
temp = -40
params = {tclk = 2e-9, nlow = 0.30}

[[corner]]
name = "fast_1p32V_m40C"
process = "ff"
vdd = 1.32
temp = -40
params = {tclk = 2e-9, nlow = 0.40}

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
corners = ["typ_1p20V_25C", "fast_1p32V_m40C"]
at = {cextra = [0, 6e-15]}

[[spec]]
name = "n_low_slow_inv_q"
figure = "swing.inv_q_low"
max = 0.30
corners = ["slow_1p08V_125C", "slow_1p08V_m40C"]
at = {cextra = [0, 6e-15]}

[[spec]]
name = "n_low_slow_inv_q_mismatch"
figure = "swing.inv_q_low"
max = 0.30
samples = 30
corners = ["slow_1p08V_125C"]
at = {cextra = 0}

[[spec]]
name = "p_diff_typ"
figure = "nora.p_diff"
min = 0.20
corners = ["typ_1p20V_25C"]
at = {cextra = [0, 14.583e-15], pextra = 0}
