# Pin constraints of the keldyn block, sourced as IO_CONSTRAINTS: the P outputs leave on the right
# edge beside the rows of the P cells (block/place.tcl puts them 52.9 to 90.7 um up), so that their
# wires stay short; the P stage's difference falls with its load
set_io_pin_constraint -pin_names {lane_q lane_q_n inv_q inv_q_n buf_q buf_q_n} -region right:55-90
