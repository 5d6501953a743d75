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
between its halves, the precharge pair above them on the same clock gates, the clock inverter to the
right and the CLK pin at the right edge. The clock runs to all its gates on one poly line under the
VDD rail. The inverter's source strip lies beside Q and no wire beside Q_N, so that neither output
runs next to a clock wire. The upper half holds M2 and C_S, whose four fingers fill the PMOS row.
CS and CLK_B cross the VDD rail on Metal2.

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
the clock edge, at each corner's rated clock, 500 MHz at every corner (doc/multiplexers.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Low level, stated load
     - Low level, 6 fF more
     - Limit
   * - slow_1p08V_125C
     - 0.185 V
     - 0.270 V
     - 0.30 V
   * - slow at −40 °C
     - 0.173 V
     - 0.257 V
     - 0.30 V
   * - typ_1p20V_25C
     - 0.203 V
     - 0.294 V
     - 0.40 V
   * - fast_1p32V_m40C
     - 0.225 V
     - 0.322 V
     - 0.40 V

Q and Q_N reach the same level within 0.7 mV, and the table gives the higher of the two.

The precharged high level is within 1 mV of VDD at every corner. During evaluation the output that
does not discharge sits 9 to 29 mV above VDD, lifted by the clock through the precharge devices. In
the extracted netlist no output couples more than 0.03 fF to CLK or CLK_B.

The swing bench draws 13.5 fC per period at slow, 14.9 fC at typical and 16.5 fC at fast with the
stated load, and 17.5 fC to 21.5 fC at 6 fF more. The charge for A = 1 and A = 0 differs by
0.002 fC at every corner, against a limit of ±0.1 fC. The charge spread figures are nominal, with
both inputs of a pair switching together on sharp edges. A driver whose complement lags (such as
sg13g2_dllr_1), input edges near max_transition, and device mismatch can each raise the spread past
0.1 fC.
