C_S sizing study
================

Each DyCML stage moves its output by sharing charge between the output and C_S, so the swing follows
from C_S, the output capacitance C_out and, in the P stage, the point where the pull-up turns off.
The study checks the two sizing rules of the architecture against the drawn cells. For kd_dyn_inv_1
and kd_dyp_inv_1 at every corner, and at the slow corner at −40 °C as well as 125 °C, it measures
C_out, C_S and \|Vt,p\| in ngspice on the extracted netlists, predicts the swing with Eq. 2 of
"Race-free NORA-based cascaded dynamic CML" (Sect. 3.1) and with the bounded form, and sets both
beside the swing that the signoff spec rows measured.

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
     - C_out, C_S, \|Vt,p\|, the swing by Eq. 2, by the bounded form and as measured, and the
       relative errors; ``off`` names each prediction more than 20 % from the measurement
   * - ``build/study/cs_sizing_charge.csv``
     - the second run: the charge of every net around C_S in the evaluation, in the stage's own
       bench

The study stops with a message, and writes nothing, when a spec row that it needs is missing from
the report or has no number, when ``values.csv`` has no value at a point or a line that does not
parse, or when a bench deck or a layout differs from the one that the signoff run read. The figure
names sit in ``FIGURES`` at the top of ``keldyn/studies/cs_sizing.py``. ``--report`` points the study
at another signoff output folder, and ``--workers`` sets the number of ngspice runs at a time
(three by default, each with one thread).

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

Every quantity comes from ngspice at the corner and temperature of the row:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Measured as
   * - C_out
     - The cell in evaluation (CLK high) with both input devices off and Q_N held at its rest
       level. Q carries the ``nload`` of the stage's bench (swing for the N stage, nora for the P
       stage), the gate of an sg13_lv_pmos of 2 µm in two fingers, tied to VDD, and 2 fF of wire.
       A source ramps Q over the output's range and back in 1 ns each, and C_out is the difference
       of the two charges over twice the voltage, so that leakage cancels. The range is VDD to
       the measured N low level, or the measured P low level to that level plus the P difference.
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

The tables come from ``make study`` after ``signoff run signoff/keldyn.toml --only spec``, on the
layouts and benches committed with this page, with the slow corner at its provisional 250 MHz. The
slow corner is now rated at 500 MHz (doc/multiplexers.rst), where the P difference at slow is lower
(doc/p_stage.rst); the tables below have not been made again at that rate, and CI's ``make study``
prints the current ones.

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
     - 6.14
     - 44.35
     - 0.400
     - 0.703 (−30 %)
     - 1.054 (+6 %)
     - 0.997
     - 0.146 (−28 %)
     - 0.203
   * - slow_1p08V_125C
     - 6.04
     - 42.27
     - 0.399
     - 0.596 (−33 %)
     - 0.945 (+6 %)
     - 0.894
     - 0.135 (−28 %)
     - 0.186
   * - slow at −40 °C
     - 5.97
     - 43.62
     - 0.534
     - 0.480 (−47 %)
     - 0.950 (+5 %)
     - 0.906
     - 0.130 (−25 %)
     - 0.174
   * - fast_1p32V_m40C
     - 6.27
     - 45.96
     - 0.366
     - 0.840 (−23 %)
     - 1.161 (+6 %)
     - 1.095
     - 0.159 (−30 %)
     - 0.225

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
     - 6.61
     - 13.98
     - 0.473
     - 0.216
     - 0.494 (−41 %)
     - 1.082 (+29 %)
     - 0.837
   * - slow_1p08V_125C
     - 6.51
     - 13.11
     - 0.456
     - 0.200
     - 0.417 (−44 %)
     - 0.855 (+15 %)
     - 0.746
   * - slow at −40 °C
     - 6.48
     - 13.63
     - 0.564
     - 0.186
     - 0.350 (−49 %)
     - 0.693 (+2 %)
     - 0.681
   * - fast_1p32V_m40C
     - 6.74
     - 14.79
     - 0.466
     - 0.237
     - 0.587 (−37 %)
     - 1.354 (+46 %)
     - 0.926

Within 20 % are only the bounded N swing at every corner and the bounded P difference at slow, at
both temperatures. The N swing is close only because V_NL is small beside VDD, and the N level
itself, which the specification limits, is 25 % to 30 % below the measurement.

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
     - Tail net and junctions
     - C_S net
     - Taken by the reset
     - Into C_S
     - Balance level (V)
     - Measured V_NL (V)
   * - typ_1p20V_25C
     - 5.29
     - 3.04
     - 0.92
     - 1.31
     - −0.57
     - 1.02
     - 8.97
     - 0.219
     - 0.203
   * - slow_1p08V_125C
     - 4.60
     - 2.60
     - 0.77
     - 1.28
     - −0.52
     - 0.88
     - 7.85
     - 0.202
     - 0.186
   * - slow at −40 °C
     - 4.63
     - 2.54
     - 0.73
     - 1.07
     - −0.49
     - 0.91
     - 7.58
     - 0.189
     - 0.174
   * - fast_1p32V_m40C
     - 6.01
     - 3.57
     - 1.11
     - 1.42
     - −0.63
     - 1.16
     - 10.32
     - 0.241
     - 0.225

C_S takes about 1.7 times the charge that leaves Q through the input device. The largest addition
is the clock: when CLK rises, the gate of the evaluate switch M1 pushes 2.5 fC to 3.6 fC into the
tail and C_S. The input device's channel and the tail net, which the input charges to 0.6 V to
0.9 V during precharge, add 2 fC more. The reset M2, which stays on for one inverter delay, takes
about 1 fC and so lowers the level, but it is outweighed, and the measured N low level sits above
the bounded form and not below it. With the measured charges the balance comes
within 9 % of the measured level at every corner. The rest lies on the output side. At typical,
C_out times the fall of Q is 6.12 fC while 5.29 fC passed through the input device, and the run does
not split that difference further.

.. list-table:: P stage: end of evaluation (V)
   :header-rows: 1

   * - Corner
     - N low level in the nora bench
     - C_S net
     - Q
     - Pull-up turn-off, N low level in the bench + \|Vt,p\|
     - Charge sharing alone, C_S and C_out meeting
   * - typ_1p20V_25C
     - 0.216
     - 0.796
     - 0.796
     - 0.689
     - 0.815
   * - slow_1p08V_125C
     - 0.200
     - 0.711
     - 0.711
     - 0.655
     - 0.722
   * - slow at −40 °C
     - 0.186
     - 0.752
     - 0.643
     - 0.750
     - 0.732
   * - fast_1p32V_m40C
     - 0.237
     - 0.880
     - 0.880
     - 0.703
     - 0.907

The bounded form assumes that the pull-up turns off while C_S is still above the output. With the
stated load the N low level is so deep that, at typical, fast and slow at 125 °C, C_S and Q meet
above the turn-off point, and the pull-up never turns off. The swing is then set by plain charge
sharing from VDD, which lands within 4 % of Q, and the bounded form overshoots by the charge that C_S
keeps. At slow and −40 °C the pull-up turns off with the C_S net at its turn-off point of 0.75 V, Q
stops at 0.643 V, and the bounded form comes within 2 % of the measured difference. That is the
condition the form is meant for, the weakest P stage. A higher N low level, as with more load on the
N outputs, raises the turn-off point towards it at the other corners too. Note that the measured
difference is larger than the rise of Q, because the output that holds ends below VSS (by 40 mV at
typical).

Eq. 1 of the reference starts the output at \|Vt,p\|, where its PMOS pre-discharge leaves it, and
counts the swing from there. Here the P outputs start at VSS, and the N stage has no threshold in its
balance at all, so Eq. 2 is low by 23 % to 48 %. With \|Vt,p\| set to zero it equals the charge
sharing of the last column for the P stage and the bounded form for the N stage.
