* keldyn history bench: P-type difference on the first flip after 100 equal cycles

* P output load as in the nora bench, without pextra
.subckt nload out vdd
XL vdd out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
CW out 0 2f
.ends

* Drive the supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* Clock low for the first half of each period
VCLK clk 0 PULSE(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})

* Alternate A in cycles 0 to 5, hold A = 1 in cycles 6 to 105, flip to A = 0 in cycle 106.
* Each value is set a quarter period into its cycle.
VA a 0 PWL(0 0 {0.25*tclk} 0 {0.25*tclk+20p} {vdd} {1.25*tclk} {vdd} {1.25*tclk+20p} 0
+ {2.25*tclk} 0 {2.25*tclk+20p} {vdd} {3.25*tclk} {vdd} {3.25*tclk+20p} 0
+ {4.25*tclk} 0 {4.25*tclk+20p} {vdd} {5.25*tclk} {vdd} {5.25*tclk+20p} 0
+ {6.25*tclk} 0 {6.25*tclk+20p} {vdd} {106.25*tclk} {vdd} {106.25*tclk+20p} 0)
BAN an 0 V={vdd}-v(a)

* Drive one P stage, with 10 um of Metal2 on each N output
XN a an clk nq nqn vdd vss kd_dyn_inv_1
CNQ nq 0 2f
CNQN nqn 0 2f
XP nq nqn clk pq pqn vdd vss kd_dyp_inv_1
XL1 pq vdd nload
XL2 pqn vdd nload

* Step at most 20 ps to keep the 107 cycles short. Both samples share the step, and a 5 ps
* step moves each difference by under 1 mV.
.tran 20p {107*tclk}

* A = 0 evaluates in cycle 5 after alternating data and in cycle 106 after 100 cycles of
* A = 1; sample 10 ps before CLK falls
.meas tran pq_alt FIND v(pq) AT={6*tclk-10p}
.meas tran pqn_alt FIND v(pqn) AT={6*tclk-10p}
.meas tran pq_flip FIND v(pq) AT={107*tclk-10p}
.meas tran pqn_flip FIND v(pqn) AT={107*tclk-10p}

* P difference in the correct sense, and its change after the long run of equal data
.meas tran p_diff_alt param='pqn_alt-pq_alt'
.meas tran p_diff_flip param='pqn_flip-pq_flip'
.meas tran p_history param='p_diff_flip-p_diff_alt'
.end
