C_S sizing study
================

Each DyCML stage moves its output by sharing charge between the output and C_S, so the swing follows
from C_S, the output capacitance C_out and, in the P stage, the point where the pull-up turns off.
The study checks the two sizing rules of the architecture against the drawn cells. For kd_dyn_inv_1
and kd_dyp_inv_1 at each of the four corners, each at its own temperature, it measures C_out, C_S
and \|Vt,p\| in ngspice on the extracted netlists, predicts the swing with Eq. 2 of "Race-free
NORA-based cascaded dynamic CML" (Sect. 3.1) and with the bounded form, and sets both beside the
swing that the signoff spec rows measured.

Running the study
-----------------

Run ``make test`` first, because the study reads the figures of that signoff run, then run
``make study``. It reads ``build/extracted/``, and ``report.json`` with ``spec/values.csv`` of
``build/signoff/keldyn/``, and writes two tables, which it also prints:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``build/study/cs_sizing.csv``
     - C_out, C_out over the ramp of evaluation alone, C_S, \|Vt,p\|, the swing by Eq. 2, by the
       bounded form and as measured, and the relative errors; ``off`` names each prediction more
       than 20 % from the measurement
   * - ``build/study/cs_sizing_charge.csv``
     - the second run: the charge of every net around C_S in the evaluation, in the stage's own
       bench

The study stops with a message, and writes nothing, when a spec row that it needs is missing from
the report or has no number, when ``values.csv`` has no value at a point or a line that does not
parse, when the limits file or its corners cannot be read, when a bench deck or a layout differs
from the one that the signoff run read, or when the load in a bench holds an element that the study
cannot follow. The study reads each figure at the corner alone, so a value written with a ``temp``
parameter, as older signoff runs did, counts as missing. The figure names sit in ``FIGURES`` at
the top of ``keldyn/studies/cs_sizing.py``. ``--report`` points the study at another signoff
output folder, and ``--workers`` sets the number of ngspice runs at a time (three by default, each
with one thread).

Method
------

The predictions use these forms. Each fails when its denominator is zero or negative, and so does
the sizing form it comes from.

.. list-table::
   :header-rows: 1

   * - Prediction
     - Form
   * - Eq. 2, solved for the swing
     - V_SWING = C_S (VDD − \|Vt,p\|) / (C_S + C_out)
   * - Bounded form, N stage
     - V_NL = VDD C_out / (C_S + C_out), and the swing is VDD − V_NL
   * - Bounded form, P stage
     - ΔV = C_S / C_out × (VDD − V_NL − \|Vt,p\|), with V_NL the N low level that drives it

Every quantity comes from ngspice at the corner of the row, at its own temperature:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Measured as
   * - C_out
     - The extracted cell with its stated load, both input devices off and Q_N held at its rest
       level. The load is every element that the stage's bench hangs on its outputs, with
       ``cextra`` and ``pextra`` at 0. For the N stage (swing bench) that is the extracted
       kd_dyp_inv_1 with A on Q, A_N on Q_N and the same clock, its outputs on the bench's
       stand-in P gate, and 2 fF of wire on each output. For the P stage (nora bench) it is the
       ``nload`` stand-in, the gate of an sg13_lv_pmos of 2 µm in two fingers, and 2 fF of wire.
       CLK is low for half a period, so that the P input is pre-discharged as in the bench, and
       then high. A source ramps Q over the output's range and back in 1 ns each, and C_out is the
       difference of the two charges over twice the voltage, so that leakage cancels. The range is
       VDD to the measured N low level, or the measured P low level to that level plus the P
       difference.
   * - C_S
     - The C_S devices as extracted, gate on the ramped node and source, drain and bulk on their
       rail, with the same charge method. The node moves from 0 V to the N low level in the N stage
       and from VDD down to V_NL + \|Vt,p\| in the P stage.
   * - \|Vt,p\|, P stage
     - The P pull-up as extracted with its drain at 0 V, its gate at V_NL and its well on VDD. Its
       source rises from V_NL, and \|Vt,p\| is the source-to-gate voltage at which the drain current
       reaches 100 nA × W/L, which is the turn-off point at its own body bias.
   * - \|Vt,p\|, N stage
     - Eq. 2 only. The N cell's precharge PMOS with source and well on VDD and drain at 0 V, with
       its gate swept, at the same current.
   * - Measured swing
     - VDD − ``swing.inv_q_low`` for the N stage and ``nora.p_diff`` for the P stage, both at the
       stated load (``cextra`` and ``pextra`` of 0). V_NL of the P stage is ``nora.n_low`` at the
       same point, the N low level under the real P inputs.

Results
-------

The tables come from ``signoff run signoff/keldyn.toml --only spec -j 3 --out
build/signoff/keldyn_cs`` (signoff 1.6c) and then ``python -m keldyn.studies.cs_sizing --report
build/signoff/keldyn_cs``, on the layouts and benches committed with this page, with every corner
clocked at 500 MHz. Figures are given as ``build/study/cs_sizing.csv`` prints them, and errors
against the measurement are in parentheses.

.. list-table:: N stage, kd_dyn_inv_1
   :header-rows: 1

   * - Corner
     - C_out (fF)
     - C_S (fF)
     - \|Vt,p\| (V)
     - Eq. 2 swing (V)
     - Bounded swing (V)
     - Measured swing (V)
     - Bounded V_NL (V)
     - Measured V_NL (V)
   * - typ_1p20V_25C
     - 5.023
     - 44.35
     - 0.3999
     - 0.7187 (−29 %)
     - 1.078 (+6 %)
     - 1.012
     - 0.1221 (−35 %)
     - 0.1877
   * - slow_1p08V_125C
     - 5.017
     - 42.29
     - 0.3992
     - 0.6086 (−33 %)
     - 0.9655 (+6 %)
     - 0.9075
     - 0.1145 (−34 %)
     - 0.1725
   * - slow_1p08V_m40C
     - 4.969
     - 43.63
     - 0.534
     - 0.4902 (−47 %)
     - 0.9696 (+5 %)
     - 0.9196
     - 0.1104 (−31 %)
     - 0.1604
   * - fast_1p32V_m40C
     - 5.064
     - 45.95
     - 0.3655
     - 0.8598 (−23 %)
     - 1.189 (+7 %)
     - 1.114
     - 0.131 (−36 %)
     - 0.2061

.. list-table:: P stage, kd_dyp_inv_1
   :header-rows: 1

   * - Corner
     - C_out (fF)
     - C_S (fF)
     - \|Vt,p\| (V)
     - V_NL (V)
     - Eq. 2 swing (V)
     - Bounded swing (V)
     - Measured difference (V)
   * - typ_1p20V_25C
     - 6.609
     - 13.98
     - 0.473
     - 0.2157
     - 0.4937 (−41 %)
     - 1.082 (+29 %)
     - 0.8373
   * - slow_1p08V_125C
     - 6.535
     - 13.11
     - 0.4558
     - 0.1977
     - 0.4165 (−42 %)
     - 0.8554 (+19 %)
     - 0.7178
   * - slow_1p08V_m40C
     - 6.581
     - 13.63
     - 0.5643
     - 0.1839
     - 0.3477 (−42 %)
     - 0.6869 (+15 %)
     - 0.5955
   * - fast_1p32V_m40C
     - 6.739
     - 14.79
     - 0.4661
     - 0.2371
     - 0.5866 (−37 %)
     - 1.354 (+46 %)
     - 0.9255

Within 20 % are only the bounded N swing at every corner and the bounded P difference at both slow
corners. The N swing is close only because V_NL is small beside VDD, and the N level itself, which
the specification limits, is 31 % to 36 % below the measurement.

Over the fall of evaluation alone, the N stage's C_out reads 2.5 % to 3.6 % more than the mean of
both ramps (``c_out_eval_fF``, 5.093 fF to 5.248 fF). The P input turns on and charges its own
output while Q falls, and the ramp back does not undo that. Under the plain load of the P stage
both ramps agree. The predictions use the mean, and the fall alone would move the bounded N swing
by less than 0.5 %.

Why the predictions miss
------------------------

The second run, ``cs_sizing_charge.csv``, is made by the same command. It runs the stage's own bench
(``benches/swing.sp`` for the N stage, ``benches/nora.sp`` for the P stage) at the stated load on a
copy of the extracted netlist in which zero-volt sources sit between the C_S net and C_S, the switch
and the reset device, between Q and the input device, and in the gate and bulk leads of the switch
and the input device. It integrates each current over the evaluation of cycle 4 (A = 1) and reads
the node voltages at its start and end. The balance level is the charge balance of the bounded form
with the measured charges from sources other than the output added.

.. list-table:: N stage: charge into C_S in evaluation (fC)
   :header-rows: 1

   * - Corner
     - From Q through the input
     - Clock, through the switch's gate
     - Input device's gate
     - Bulk of the switch and the input
     - Tail net
     - C_S net
     - Taken by the reset
     - Into C_S
     - Balance level (V)
     - Measured V_NL (V)
   * - typ_1p20V_25C
     - 4.462
     - 3.085
     - 0.9389
     - 0.7126
     - 0.6467
     - −0.539
     - 1.015
     - 8.292
     - 0.1996
     - 0.1878
   * - slow_1p08V_125C
     - 3.968
     - 2.61
     - 0.7753
     - 0.7088
     - 0.5624
     - −0.4904
     - 0.875
     - 7.259
     - 0.184
     - 0.1725
   * - slow_1p08V_m40C
     - 3.953
     - 2.56
     - 0.7426
     - 0.6154
     - 0.4547
     - −0.4613
     - 0.8984
     - 6.966
     - 0.1723
     - 0.1604
   * - fast_1p32V_m40C
     - 4.95
     - 3.627
     - 1.138
     - 0.7257
     - 0.7522
     - −0.5953
     - 1.15
     - 9.448
     - 0.2192
     - 0.2063

C_S takes 1.8 to 1.9 times the charge that leaves Q through the input device. The largest addition
is the clock: when CLK rises, the gate of the evaluate switch M1 pushes 2.6 fC to 3.6 fC into the
tail and C_S. The input device's channel and bulk and the tail net, which the input charges to
0.57 V to 0.90 V during precharge, add 1.8 fC to 2.6 fC more. The reset M2, which stays on for one
inverter delay, takes about 1 fC and so lowers the level, but it is outweighed, and the measured N
low level sits above the bounded form and not below it. With the measured charges the balance comes
within 8 % of the measured level at every corner. The rest lies on the output side. At typical,
C_out times the fall of Q is about 5.1 fC while 4.46 fC passed through the input device, and the run
does not split that difference further.

.. list-table:: P stage: end of evaluation (V)
   :header-rows: 1

   * - Corner
     - N low level in the nora bench
     - C_S net
     - Q
     - Pull-up turn-off, N low level in the bench + \|Vt,p\|
     - Charge sharing alone, C_S and C_out meeting
   * - typ_1p20V_25C
     - 0.2158
     - 0.7965
     - 0.7961
     - 0.6888
     - 0.8148
   * - slow_1p08V_125C
     - 0.1977
     - 0.7216
     - 0.6823
     - 0.6535
     - 0.7206
   * - slow_1p08V_m40C
     - 0.1839
     - 0.781
     - 0.5583
     - 0.7482
     - 0.7282
   * - fast_1p32V_m40C
     - 0.2372
     - 0.8796
     - 0.8796
     - 0.7033
     - 0.9068

The bounded form assumes that the pull-up turns off while C_S is still above the output. With the
stated load the N low level is so deep that, at typical and fast, C_S and Q meet above the turn-off
point, and the pull-up never turns off. The swing is then set by plain charge sharing from VDD,
which lands within 4 % of Q, and the bounded form overshoots by the charge that C_S keeps. At both
slow corners the evaluation half period of 1 ns ends before the P stage settles. At 125 °C C_S and
Q would meet above the turn-off point, as at typical and fast, but Q is still 39 mV below the C_S
net when CLK falls, and the bounded form lands 19 % above the measured difference. At −40 °C they
would meet below it, which is the case the bounded form is written for. There the tail is still
26 mV above its turn-off point and Q 0.22 V below the C_S net when CLK falls, so the pull-up still
conducts, and the form, which counts the charge of C_S down to the turn-off point, lands 15 % above.
Note that the measured difference is larger than
the rise of Q, because the output that holds ends below VSS (by 41 mV at typical).

Eq. 1 of the reference starts the output at \|Vt,p\|, where its PMOS pre-discharge leaves it, and
counts the swing from there. Here the P outputs start at VSS, and the N stage has no threshold in its
balance at all, so Eq. 2 is low by 23 % to 47 %. With \|Vt,p\| set to zero it equals the charge
sharing of the last column for the P stage and the bounded form for the N stage.
