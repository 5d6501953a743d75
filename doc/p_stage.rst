P-type stage
============

kd_dyp_inv_1 is the complementary DyCML inverter of "Race-free NORA-based cascaded dynamic CML"
(Sect. 3). It takes its inputs from N-type outputs on the same clock, so an N stage and a P stage
evaluate in the same half period without a self-timed buffer between them.

Operation
---------

While CLK is low, M1 charges C_S to VDD and the pre-discharge pair M5 and M6, on the cell's own
CLK_B, holds Q and Q_N at VSS. The N stage ahead holds both inputs at VDD, so the input pair is off.
When CLK rises, M1 opens, CLK_B falls one inverter delay later, M5 and M6 let go of the outputs and
M2 joins C_S to the tail of the input pair. The input whose N output falls turns its PMOS on, and
C_S shares its charge with that output until the two meet, or, where C_S would fall below about
|Vt,p| above the N low level first, until the PMOS turns off (at slow and −40 °C with the stated
load, doc/cs_sizing.rst). The other output stays at VSS. Q = !A, like the N-type inverter.

The pre-discharge pair is NMOS on CLK_B, not PMOS on CLK as in Fig. 4 of the reference. A PMOS
pre-discharge stops near |Vt,p| in a subthreshold tail that keeps falling with time, so an output
that stayed low for many cycles would start lower than one that was high last cycle. The NMOS pair
takes both outputs to VSS every cycle.

Drive a P-type input only from an N-type output on the same clock. A CMOS input that is low at the
rising edge, or that falls late, charges the wrong output.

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
     - sg13_lv_pmos
     - 1.20 each
     - 0.13
     - input pair
   * - M2
     - sg13_lv_pmos
     - 0.80
     - 0.13
     - evaluate switch, gate CLK_B
   * - M1
     - sg13_lv_pmos
     - 0.80
     - 0.13
     - C_S charge, gate CLK
   * - M5, M6
     - sg13_lv_nmos
     - 0.30 each
     - 0.13
     - pre-discharge, gate CLK_B
   * - MNCB, MPCB
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.96, 0.80
     - 0.13
     - CLK_B inverter
   * - MCS (C_S)
     - sg13_lv_nmos
     - 1.92, two fingers
     - 0.60
     - gate on CS; source, drain and bulk on VSS, in inversion over the whole swing

The cell is 9 sites (4.32 µm) wide. The lower half holds the input pair in the PMOS row and the
pre-discharge pair under it on the same columns, so each output is one straight Metal1 strip from
its PMOS drain to its NMOS drain, and each input pin runs down over both gates. The upper half holds
M2, M1 and the clock inverter's PMOS on one Activ strip beside the VDD rail, and C_S with the
inverter's NMOS beside the outer VSS rail. The CLK pin is at the right edge of the upper half. The
tail and CLK_B cross the VDD rail on Metal2.

Sizing
------

A larger M2 gives less swing, not more. Its gate charge and the tail's junctions come out of C_S
when CLK_B falls. With a C_S of 0.96 µm², the probe that sized the cell found a difference of 0.51 V
at slow and −40 °C with an M2 of 0.6 µm, 0.47 V with 1.0 µm and 0.32 V with 2.4 µm in two fingers.
The input pair, likewise, gave 0.47 V at 1.2 µm in one finger and 0.45 V at 2 µm in two. C_S was then chosen at slow and −40 °C, the weakest corner,
with the extracted kd_dyn_inv_1 at its maximum load ahead of it. The probe, a schematic P stage in
ngspice that is not kept, gave 0.53 V there; the extracted cells gave 0.461 V with fan-out 2 at the provisional 250 MHz, and
give 0.375 V at the rated 500 MHz. The C_S sizing study
(doc/cs_sizing.rst) compares the drawn C_S with Eq. 2 and the bounded form of the architecture.

Levels
------

Measured by ``benches/nora.sp`` in ``signoff run signoff/keldyn.toml`` on the extracted cells: the
N inverter drives two P inverters, each P output carries the stated load (one gate of an
sg13_lv_pmos of 2 µm in two fingers and 2 fF of wiring), and each N output carries 2 fF of wiring
plus none or the extra load at which the N low level reaches its limit. The difference is taken
10 ps before CLK falls, at each corner's rated clock, as the smaller of the two data values.

.. list-table::
   :header-rows: 1

   * - Corner
     - Difference, no extra N load
     - Difference, N at its limit
     - Limit
   * - slow_1p08V_125C
     - 0.718 V
     - 0.549 V
     - 0.20 V
   * - slow at −40 °C
     - 0.596 V
     - 0.375 V
     - 0.20 V
   * - typ_1p20V_25C
     - 0.837 V
     - 0.623 V
     - 0.20 V
   * - fast_1p32V_m40C
     - 0.925 V
     - 0.911 V
     - 0.20 V

The extra N load is 13.868 fF at typical, 10.876 fF at fast, 7.538 fF at slow and 125 °C and
8.858 fF at slow and −40 °C. It is the extra load of lib/keldyn_loads.csv less the 0.64 to 0.86 fF
by which two P inputs exceed the one stand-in gate that max_capacitance was found with. Before CLK
rises both P outputs are within 0.02 mV of VSS. The output that does not rise ends evaluation 33 to
55 mV below VSS, pushed down by CLK_B through the pre-discharge devices as they turn off, and that
adds to the difference. After 100 equal cycles the first flip differs from alternating data by less
than 0.1 mV (``benches/history.sp``).

The P inverter on its own supply draws 0.017 to 0.083 fC more per period for A = 1 than for A = 0
with equal loads, within ±0.1 fC. The charge spread figures are nominal, with both inputs of a pair
switching together on sharp edges. A driver whose complement lags (such as sg13g2_dllr_1), input
edges near max_transition, and device mismatch can each raise the spread past 0.1 fC. The
pre-discharge gate bar runs under both outputs and the CLK_B pad sits two tracks beyond Q for that
reason. With the pad one track beside Q the spread was 0.07 to 0.23 fC.

Under the P inputs, the N output that does not evaluate sags by up to 57 mV with no routed load,
most of it in the first 100 ps of evaluation and the rest while the P output rises, through the gate
of the P input that stays off. Q sags about 8 mV more than Q_N. That is past the 0.05 V that the
interface budget gives the N high level, and the miss is listed in ``signoff/pending``. The P stage
still evaluates correctly with it.
