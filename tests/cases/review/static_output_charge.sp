* Static output charge: a kit inverter driving 10 fF, rising against holding

* Run from this folder with the kit's .spiceinit beside it and PDK=ihp-sg13g2:
*   ngspice -b static_output_charge.sp
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options num_threads=1

VDD vdd 0 1.2
VIN in 0 PWL(0 1.2 1n 1.2 1.02n 0 3n 0 3.02n 0)
X1 y in vdd 0 sg13g2_inv_1
CL y 0 10f

.tran 1p 5n

* First cycle: the output rises; second cycle: it holds high
.meas tran q_rise INTEG i(VDD) FROM=1n TO=3n
.meas tran q_hold INTEG i(VDD) FROM=3n TO=5n
.end
