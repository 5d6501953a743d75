# N-to-P path across the two libraries: CLK rising, kd_dyn_inv_1 Q falling, kd_dyp_inv_1 Q rising
#
# The caller sets n_lib and p_lib. No clock is created, because the combinational CLK arcs would
# carry an ideal clock onto the outputs and leave their delays out of the path.
read_liberty $n_lib
read_liberty $p_lib
read_verilog tests/cases/cross_library/path.v
link_design path

# Load each N output with 10 um of Metal2 beside the P input, and each P output with 3 fF
set_load 0.002 [get_nets {nq nq_n}]
set_load 0.003 [get_ports {pq pq_n}]
set_input_transition 0.03 [get_ports clk]

# Constrain the path so that it is reported, and report it with the slews at each pin
set_max_delay 2 -from [get_ports clk] -to [get_ports {pq pq_n}]
report_checks -rise_from [get_ports clk] -through [get_pins n1/Q] -rise_to [get_ports pq] \
  -fields {slew cap input_pins} -digits 5
