N-type stage
============

kd_dyn_inv_1 and kd_dyn_buf_1 are the same N-type DyCML stage. They differ only in which input gate
sits on which output, so that Q = !A in the inverter and Q = A in the buffer.

Operation
---------

While CLK is low, M5 and M6 precharge Q and Q_N to VDD and M2, on the cell's own CLK_B, empties C_S
to VSS. When CLK rises, M1 joins the tail of the input pair to C_S, and the branch whose input is high
shares the charge of its output with C_S until both meet at the N low level. The other output stays
at VDD. CLK_B falls one inverter delay after CLK rises, so M1 and M2 overlap briefly and a little
charge leaks from C_S to VSS, which deepens the swing slightly.

The inputs must be a complementary pair, driven full swing, and must not change while CLK is high,
because an input that changes during evaluation discharges both outputs.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (µm)
     - L (µm)
     - Role
   * - M3, M4
     - sg13_lv_nmos
     - 0.96 each
     - 0.13
     - input pair
   * - M1
     - sg13_lv_nmos
     - 1.92, two fingers
     - 0.13
     - evaluate switch, gate CLK
   * - M2
     - sg13_lv_nmos
     - 0.50
     - 0.13
     - C_S reset, gate CLK_B
   * - M5, M6
     - sg13_lv_pmos
     - 0.30 each
     - 0.13
     - precharge, gate CLK
   * - MNCB, MPCB
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.74, 1.00
     - 0.13
     - CLK_B inverter
   * - MCS (C_S)
     - sg13_lv_pmos
     - 4.96, four fingers
     - 0.77
     - gate on CS; source, drain and well on VDD, in inversion over the whole swing

The cell is 11 sites (5.28 µm) wide. The lower half holds the input pair with the two M1 fingers
between its halves, the precharge pair above them on the same clock gates, and the clock inverter to
the right. The clock runs to all its gates on one poly line under the VDD rail. The upper half holds
M2 and C_S, whose four fingers fill the PMOS row. CS and CLK_B cross the VDD rail on Metal2.

Sizing
------

C_S starts empty and meets the output at the N low level V_NL, so the charge balance gives
C_S / C_out = (VDD − V_NL) / V_NL. At slow, with 0.30 V, the ratio is 2.6. The output that discharges
carries one gate of the P-type input pair (about 2.5 fF), its own drains and wiring, 2 fF for 10 µm of
Metal2 and up to 6 fF of further routed load, about 12 fF in all, so C_S needs at least 31 fF. The
drawn C_S is 3.82 µm², about 45 fF at the 11.7 fF/µm² that a C-V sweep of the device gave at slow
(a schematic ngspice run made while sizing, not kept; the C_S sizing study will keep one), so the
balance alone predicts 0.23 V at the maximum load. The measured level is higher, because the
tail node, precharged through the input that is on, and the clock edges add charge to C_S.

Levels
------

Measured by the swing rows of ``signoff run signoff/keldyn.toml`` on the extracted cells, 10 ps before
the clock edge, at each corner's rated clock (500 MHz at typical and fast, 250 MHz at slow).

.. list-table::
   :header-rows: 1

   * - Corner
     - Low level, stated load
     - Low level, 6 fF more
     - Limit
   * - slow_1p08V_125C
     - 0.186 V to 0.192 V
     - 0.271 V to 0.276 V
     - 0.30 V
   * - slow at −40 °C
     - 0.174 V to 0.180 V
     - 0.258 V to 0.263 V
     - 0.30 V
   * - typ_1p20V_25C
     - 0.203 V to 0.209 V
     - 0.294 V to 0.299 V
     - 0.40 V
   * - fast_1p32V_m40C
     - 0.225 V to 0.231 V
     - 0.322 V to 0.328 V
     - 0.40 V

The precharged high level is within 1 mV of VDD at every corner. During evaluation the output that
does not discharge sits up to 0.06 V above VDD on Q_N and within 5 mV of VDD on Q, because Q_N runs
beside the CLK pin stripe (0.16 fF of coupling in the extracted netlist) and Q beside the CLK_B strip
(0.14 fF). The supply bench will show whether this makes the charge per cycle depend on the data.
