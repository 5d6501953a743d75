Multiplexers and the lane
=========================

kd_dyn_mux2_1 and kd_dyp_mux2_1 are the N-type and P-type 2:1 multiplexers. Two N multiplexers
feeding one P multiplexer on the same clock make the 4:1 lane of the macro, and the lane sets the
rated clock of the slow corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Evaluation (CLK = 1)
     - CLK = 0
     - Data inputs
     - Select inputs
   * - kd_dyn_mux2_1
     - Q = S ? B : A
     - Q = Q_N = 1
     - CMOS, setup and hold to CLK
     - CMOS, setup and hold to CLK
   * - kd_dyp_mux2_1
     - Q = S ? B : A
     - Q = Q_N = 0
     - N-type outputs on the same clock
     - CMOS, setup and hold to CLK

Both have the pins A, A_N, B, B_N, S, S_N, CLK, Q, Q_N, VDD and VSS, in that order in every view.

Circuit
-------

Each output reaches the tail through two series paths, one for each select value: a select device
next to the output and a data device next to the tail. Q_N, for example, is joined to the tail
through S_N and A and through S and B. The evaluate switch and C_S are those of the inverters.

The four nodes between the select and data devices (XA, XA_N, XB, XB_N) are precharged to VDD in the
N multiplexer and pre-discharged to VSS in the P multiplexer, by minimum devices on CLK (N) or
CLK_B (P). In every evaluation exactly one output and two inner nodes then move, one of them on the
selected side and one on the other, whatever the data and select values are, and every node starts
from the same level in every cycle. This is what keeps the supply charge constant.

The textbook DyCML multiplexer, with the select pair at the tail and a data pair on each of its
drains, does not. The data pair that is not selected is joined to one of the outputs through its
conducting device, so its tail node follows the falling output only when both data inputs are equal.
A schematic probe of that form over the 64 ordered pairs of (S, A, B) states, with estimated
junctions at typical, drew 14.3 to 16.1 fC per period, a spread of 1.7 fC against the 0.1 fC
limit. The form used here gave 0.008 fC in the same probe. Neither probe is kept in the project.

Three devices are in series on each side (data, select and evaluate switch), against two in the
inverters, so each multiplexer needs a larger C_S: C_S also takes the charge of the two inner nodes.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - kd_dyn_mux2_1
     - kd_dyp_mux2_1
   * - M15 to M18, data
     - sg13_lv_nmos 0.96 µm
     - sg13_lv_pmos 1.20 µm
   * - M11 to M14, select
     - sg13_lv_nmos 0.96 µm
     - sg13_lv_pmos 1.20 µm
   * - M7 to M10, inner nodes
     - sg13_lv_pmos 0.30 µm on CLK
     - sg13_lv_nmos 0.30 µm on CLK_B
   * - M5, M6, outputs
     - sg13_lv_pmos 0.30 µm on CLK
     - sg13_lv_nmos 0.30 µm on CLK_B
   * - M1
     - sg13_lv_nmos 1.92 µm, evaluate, CLK
     - sg13_lv_pmos 1.20 µm, C_S charge, CLK
   * - M2
     - sg13_lv_nmos 0.50 µm, C_S reset, CLK_B
     - sg13_lv_pmos 1.20 µm, evaluate, CLK_B
   * - MCS (C_S)
     - sg13_lv_pmos 7.2 µm by 0.87 µm in six fingers
     - sg13_lv_nmos 1.92 µm by 1.88 µm in two fingers
   * - MNCB, MPCB
     - 0.74 µm and 1.00 µm
     - 0.96 µm and 0.80 µm

Every length is 0.13 µm except that of C_S. The sizes were chosen with schematic probes at slow
and −40 °C, where the P stage is weakest: widening the P data and select devices from 1.2 µm to
2 µm lowered the P difference, because the larger output and inner-node capacitance needs more
charge, and C_S was what raised it (0.07 V with 1.92 µm by 0.6 µm, 0.51 V with 6 µm by 0.6 µm,
with 6 fF beyond the stated load on each N output).

Layout
------

Both cells are 18 sites wide (8.64 µm by 7.56 µm, 65.32 µm²). The lower half holds the Q_N side
and the upper half the Q side, drawn by the same code mirrored about the VDD rail, so Q and Q_N,
and each inner node and its complement, see the same wiring and the same coupling to the clocks and
the inputs. The extracted netlists match to within a few aF on each pair.

Two couplings had to be balanced before the supply charge stopped depending on the data. In the N
multiplexer, S and S_N coupled unequally to the inner nodes and the tail strap, so every select edge
moved charge through the precharge devices (0.51 fC of spread in the first layout). In the P
multiplexer, the S_N crossing ran beside the CLK_B strap (3.1 fC in the first layout). Both now run
between mirrored neighbours.

Benches and rows
----------------

``benches/nmux.sp`` runs the N multiplexer alone with the inverters' load on each output (the
stand-in P gate, 10 µm of Metal2 and cextra). ``benches/pmux.sp`` feeds the P multiplexer from two
kd_dyn_buf_1 and loads its outputs as the P inverter's. Both hold S, A and B for 7, 5 and 4 cycles,
so that the 140 cycles from cycle 4 on contain every ordered pair of (S, A, B) states, and each
reports the worst cycle: the level of the output that falls or rises, the one that holds, the
precharged or pre-discharged levels, whether every cycle has the right sense, and the spread of the
supply charge per period, the largest less the smallest. Each bench integrates the supply current
of its multiplexer on a 1 pF capacitor through a current-controlled source. ngspice's INTEG over the
same points gave up to 0.1 fC of false spread, because a period starts on a clock edge.

``benches/lane.sp`` (with ``benches/lane.inc``) drives two N multiplexers from four CMOS data pairs
and S0, and the P multiplexer from their outputs and S1. Each P output carries a stand-in of the
latch input of kd_dr2cmos_1, which is not designed yet: one sg13_lv_pmos gate of 2 µm in two
fingers and 10 µm of Metal2. Cycle c of a round of eight selects input c/2 with the value c mod 2,
and every other input holds the opposite value, so only the selected path gives the right sense.
The second round is judged.

The figures below are from ``signoff run signoff/keldyn.toml --only spec`` on the extracted cells at
each corner's rated clock of 500 MHz (the worst cycle of each run). The charge spread figures are
nominal, with both inputs of a pair switching together on sharp edges. A driver whose complement
lags (such as sg13g2_dllr_1), input edges near max_transition, and device mismatch can each raise
the spread past 0.1 fC.

.. list-table::
   :header-rows: 1

   * - Row
     - typ
     - fast
     - slow, 125 °C
     - slow, −40 °C
     - Limit
   * - N mux low level, stated load / 6 fF more
     - 0.240 / 0.294 V
     - 0.263 / 0.321 V
     - 0.222 / 0.272 V
     - 0.206 / 0.256 V
     - 0.40 V, slow 0.30 V
   * - N mux charge spread, stated load / 6 fF more
     - 0.035 / 0.035 fC
     - 0.035 / 0.034 fC
     - 0.045 / 0.048 fC
     - 0.037 / 0.039 fC
     - 0.1 fC
   * - P mux difference, no extra N load / N at max_capacitance
     - 0.963 / 0.826 V
     - 1.068 / 1.066 V
     - 0.851 / 0.661 V
     - 0.818 / 0.332 V
     - at least 0.20 V
   * - P mux charge spread, no extra N load / N at max_capacitance
     - 0.018 / 0.032 fC
     - 0.019 / 0.021 fC
     - 0.017 / 0.035 fC
     - 0.022 / 0.037 fC
     - 0.1 fC
   * - P mux charge spread, 6 fF more on one data pair
     - 0.034 to 0.041 fC
     - 0.037 to 0.045 fC
     - 0.674 to 0.679 fC
     - 2.341 to 2.349 fC
     - 0.1 fC, missed
   * - Lane P difference, no extra N load / 6 fF more
     - 0.962 / 0.960 V
     - 1.067 / 1.067 V
     - 0.813 / 0.641 V
     - 0.661 / 0.388 V
     - at least 0.20 V
   * - Lane N low level, no extra load / 6 fF more
     - 0.233 / 0.288 V
     - 0.254 / 0.313 V
     - 0.217 / 0.268 V
     - 0.201 / 0.252 V
     - 0.40 V, slow 0.30 V
   * - Decision window, no extra N load / 6 fF more
     - 164 / 164 ps
     - 111 / 111 ps
     - 256 / 242 ps
     - 239 / 205 ps
     - set with kd_dr2cmos_1

Every cycle of every run evaluates in the right sense, the held and precharged N outputs stay
within 0.05 V of VDD and the P outputs pre-discharge to within 2 µV of VSS. The P multiplexer's
charge follows the select value when its two N drivers are loaded unequally (design review M1):
at slow its P stage ends evaluation at the pull-up's turn-off, where the charge follows the
selected driver's low level. Until a P multiplexer that ends on equal levels replaces it, the two
N-to-P pairs of a lane must carry matched loads, which the routed check is to bound
(``todo:check:routed_load``). A data edge of the N multiplexer less than about 70 ps before CLK
rises discharges a third inner node with the output still correct (design review M2), so the
charge, not the output, must set the data inputs' setup (``todo:spec:n_mux_setup_charge``).

Clock rate
----------

With ``search = 1`` the lane bench halves the range from 200 MHz to 3.2 GHz eight times (11.7 MHz
resolution), each trial two rounds of eight cycles at that rate, and keeps the half in which the
lane passes: every cycle correct, the P difference at least 0.20 V and pre-discharged to 0.05 V,
the N outputs low to the corner's limit and precharged to VDD − 0.05 V. fmax is the lower end of the
final range, or 0 when no trial passes. ``tests/test_lane_bench.py`` runs the bench
on behavioural stand-ins of the two cells and compares fmax, the worst cycle and the decision
window with the values worked from their RC time constants.

The search on the extracted lane with 6 fF beyond the stated load on each N output gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - fmax
     - Rated clock
     - Share of fmax
   * - typ_1p20V_25C
     - 1466 MHz
     - 500 MHz
     - 34 %
   * - fast_1p32V_m40C
     - 2333 MHz
     - 500 MHz
     - 21 %
   * - slow_1p08V_125C
     - 833 MHz
     - 500 MHz
     - 60 %
   * - slow_1p08V_m40C
     - 669 MHz
     - 500 MHz
     - 75 %

The slow corner is rated at 500 MHz, the highest round figure within 80 % of the colder result
(535 MHz), and replaces the provisional 250 MHz. Every corner's ``tclk`` in
``signoff/keldyn.limits.toml`` is therefore 2 ns, and the rows ``fmax_typ``, ``fmax_fast`` and
``fmax_slow`` hold each corner to 625 MHz, ``fmax_slow`` at both slow corners. The figures are from
``signoff run signoff/keldyn.toml --only spec`` of this change, and the run with the slow and cold
corner of its own gave the same to within 1 MHz (1465.6, 2332.8, 832.8 and 668.8 MHz).

The rating also holds with each N output at kd_dyn_mux2_1's max_capacitance, the largest load that
the N Liberty allows. That limit is found on this lane at 636.7 MHz, less a mismatch margin
(doc/characterization.rst, "Lane limit"), and the rows ``lane_p_diff_max_load_*`` and
``fmax_max_load_*`` run the lane there at each corner, with ``cextra`` the whole load less the
wire and the P data pin. ``signoff sim signoff/keldyn.toml lane`` gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - max_capacitance
     - cextra
     - P difference at 500 MHz
     - fmax
   * - typ_1p20V_25C
     - 23.099 fF
     - 19.304 fF
     - 0.695 V
     - 703.9 MHz
   * - fast_1p32V_m40C
     - 19.894 fF
     - 15.955 fF
     - 1.067 V
     - 1043.8 MHz
   * - slow_1p08V_125C
     - 12.338 fF
     - 8.619 fF
     - 0.534 V
     - 692.2 MHz
   * - slow_1p08V_m40C
     - 8.377 fF
     - 4.651 fF
     - 0.449 V
     - 727.3 MHz

At slow and −40 °C the row ``lane_p_diff_max_load_slow_cold_mismatch`` runs 30 mismatch samples
there, whose least P difference was 0.378 V. The lane rows at 6 fF stay as they were, above the
limit at slow and −40 °C: nominally the lane keeps 625 MHz there (668.8 MHz), but not with the
mismatch margin.
