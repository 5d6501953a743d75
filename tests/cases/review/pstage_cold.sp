* N-then-P cascade probe: the P difference at slow, hot and cold

* The P stage is a schematic stand-in, not a keldyn cell; its C_S was sized from
* C_S / C_out = dV / (VDD - V_NL - |Vt,p|) for 0.25 V at slow and 125 C.
* Run from the project root after `signoff extract signoff/keldyn.toml kd_dyn_inv_1`,
* with the kit's .spiceinit beside the deck and PDK=ihp-sg13g2; set temp to 125 or -40.
.lib cornerMOSlv.lib mos_ss
.param vsup=1.08 tper=4n
.temp -40
.options num_threads=1
.include ../../../build/extracted/kd_dyn_inv_1.spice

.subckt pstage_inv Q Q_N CLK PQ PQ_N VDD VSS
XIN CLK_B CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XIP CLK_B CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XM1 CSP CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XM2 PTAIL CLK_B CSP VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XM3 PQ Q PTAIL VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XM4 PQ_N Q_N PTAIL VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
XM5 PQ CLK_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM6 PQ_N CLK_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCS VSS CSP VSS VSS sg13_lv_nmos w=0.62u l=0.62u ng=1
.ends

Vdd vdd 0 {vsup}
Vclk clk 0 PULSE(0 {vsup} {tper/2} 50p 50p {tper/2-50p} {tper})
Va a 0 PULSE(0 {vsup} {tper/4} 50p 50p {tper-50p} {2*tper})
Van a_n 0 PULSE({vsup} 0 {tper/4} 50p 50p {tper-50p} {2*tper})

X1 a a_n clk q q_n vdd 0 kd_dyn_inv_1
X2 q q_n clk pq pq_n vdd 0 pstage_inv
CWQ q 0 2f
CWQN q_n 0 2f
CLPQ pq 0 5f
CLPQN pq_n 0 5f

.tran 2p {6*tper}

* P difference 10 ps before CLK falls, in cycles 4 and 5
.meas tran pq4 FIND v(pq) AT={5*tper-10p}
.meas tran pqn4 FIND v(pq_n) AT={5*tper-10p}
.meas tran pq5 FIND v(pq) AT={6*tper-10p}
.meas tran pqn5 FIND v(pq_n) AT={6*tper-10p}
.meas tran p_diff4 PARAM='pq4-pqn4'
.meas tran p_diff5 PARAM='pqn5-pq5'
.end
