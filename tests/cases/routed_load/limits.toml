# Two corners for the routed-load tests, each with its N and P Liberty

[[corner]]
name = "typ"
lib = ["tests/cases/routed_load/n_typ.lib", "tests/cases/routed_load/p_typ.lib"]
process = "tt"
vdd = 1.20
temp = 25

[[corner]]
name = "cold"
lib = ["tests/cases/routed_load/n_cold.lib", "tests/cases/routed_load/p_cold.lib"]
process = "ss"
vdd = 1.08
temp = -40
