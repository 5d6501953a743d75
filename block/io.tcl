# Pin constraints of the keldyn block, sourced as IO_CONSTRAINTS: each pair of P outputs leaves on
# the right edge level with the row of its P cell (block/place.tcl: the inverter's at 52.92 um, the
# lane's at 68.04 um and the buffer's at 83.16 um), so that their wires stay short; the P stage's
# difference falls with its load, and its Liberty's max_capacitance is 8 fF
set_io_pin_constraint -pin_names {inv_q inv_q_n} -region right:53-61
set_io_pin_constraint -pin_names {lane_q lane_q_n} -region right:68-76
set_io_pin_constraint -pin_names {buf_q buf_q_n} -region right:83-91
