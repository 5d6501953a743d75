Characterisation
================

``python -m keldyn.characterize`` turns the netlists that ``signoff extract`` writes into two Liberty
files per corner: ``keldyn_CORNER.lib`` holds the N-type cells and ``keldyn_p_CORNER.lib`` (library
``keldyn_p_CORNER``) the P-type cells. ``make`` runs it into ``build/lib/`` and ``make update``
copies the result to ``lib/``. Every run is an ngspice deck with one thread in a run folder of its
own worker, and the worker count is ``--workers`` (``make WORKERS=N``), by default the machine's
cores. The cells it knows are kd_dyn_inv_1, kd_dyn_buf_1 and kd_dyn_mux2_1 (N) and kd_dyp_inv_1 and
kd_dyp_mux2_1 (P). ``make`` characterises all but the two multiplexers. With setup and hold on
their three input pairs the five cells take 1912 runs, about 100 CPU minutes on the extracted
netlists, which does not fit CI's 60 minutes on two cores, and the setup search of S on the
extracted kd_dyp_mux2_1 found no working offset within its 500 ps window.

Corners and grid
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperatures simulated
   * - typ_1p20V_25C
     - tt
     - 1.20 V
     - 25 °C
   * - slow_1p08V_125C
     - ss
     - 1.08 V
     - 125 °C and −40 °C, the worse of the two in every table
   * - fast_1p32V_m40C
     - ff
     - 1.32 V
     - −40 °C

Both libraries use the same five input edges, 25, 75, 175, 375 and 750 ps from 0 V to VDD, and
each gives them as slews at its own thresholds: 0.01, 0.03, 0.07, 0.15 and 0.3 ns in the N library
and 0.002, 0.006, 0.014, 0.03 and 0.06 ns in the P library. The N tables have loads of 1, 3, 6, 11
and 20 fF on each output. The P tables have 1, 2, 3, 5 and 8 fF, because a P output at the slow
corner and −40 °C, with a 0.40 V N low level ahead of it, rises only 0.19 V with 8 fF and 0.07 V
with 20 fF (a probe on the extracted cell, not kept), below the 0.25 V of its levels. Every input
has a max_transition of the largest slew, and every output a min_capacitance of the lightest load.
The load goes on Q and Q_N together. One deck covers one arc, corner, temperature and edge, and
runs all five loads in turn.

Thresholds
----------

.. list-table::
   :header-rows: 1

   * - Threshold, share of VDD
     - N library
     - P library
   * - Input delay
     - 50 %
     - 50 %
   * - Output delay
     - 50 %
     - 6 %
   * - Slews
     - 45 % and 85 %
     - 2 % and 10 %

An N-type output falls from VDD only to its low level, at most 0.30 V at slow and 0.40 V at typical
and fast. The lower slew threshold of the N library lies 0.19 V above the limit at slow, 0.14 V at
typical and 0.19 V at fast.

A P-type output rises from just below VSS by a few hundred millivolts. The P library takes its
output delay and slews near the bottom of that swing, and its input delay at 50 %, the N library's
output threshold, so that an arrival time at an N output is taken at the voltage where a P arc
starts. The characteriser prints, for each corner, the highest level from which a P output starts
to rise and the lowest level at which it ends evaluation over every table point, and stops if the
two slew thresholds do not lie between them. ``make`` printed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise starts at or below
     - Ends at or above
     - 2 % and 10 % of VDD
   * - typ_1p20V_25C
     - −0.018 V
     - 0.409 V
     - 0.024 V, 0.120 V
   * - slow_1p08V_125C
     - −0.016 V
     - 0.203 V
     - 0.022 V, 0.108 V
   * - fast_1p32V_m40C
     - −0.019 V
     - 0.544 V
     - 0.026 V, 0.132 V

The lowest end levels belong to 8 fF with the slowest N input, whose N driver ends at or above
0.37 V.

Arcs of the N-type cells
------------------------

Each output has a timing arc from CLK for each input combination that discharges it, negative
unate, with that combination as its condition (for Q of kd_dyn_inv_1, ``A & !A_N``; for Q of
kd_dyn_mux2_1, ``A_N & !A & S_N & !S`` and ``B_N & !B & S & !S_N``). The rising CLK edge evaluates
and gives ``cell_fall`` and ``fall_transition``; the falling edge precharges and gives ``cell_rise``
and ``rise_transition``. The precharge is taken after 2 ns of evaluation, from the settled low
level. The multiplexer's condition leaves the other data pair free, and each table holds the worse
of its two values, point by point. The function of Q is ``!(CLK & A)`` for the inverter and
``!(CLK & (A_N & S_N | B_N & S))`` for the multiplexer, true in both phases. The data and select
inputs have no delay arc, because they must not move while CLK is high.

Arcs of the P-type cells
------------------------

.. list-table::
   :header-rows: 1

   * - Arc of kd_dyp_inv_1
     - Sense
     - Condition
     - Tables
   * - A falling to Q rising (evaluation)
     - negative unate
     - ``CLK & A_N``
     - cell_rise, rise_transition
   * - CLK rising to Q rising, A already low
     - positive unate
     - ``A_N & !A``
     - cell_rise, rise_transition
   * - CLK falling to Q falling (pre-discharge)
     - positive unate
     - ``A_N & !A``
     - cell_fall, fall_transition

Q_N has the same arcs from A_N. The function of Q is ``CLK & !A``. In normal operation the data
arc sets the output's time, since the N outputs fall after CLK has risen. The CLK rising arc gives
the bound where an N output falls before the P stage's own CLK_B, and signoff requires it, because
the configuration allows A low while CLK is low (``legal = "A | A_N"`` for kd_dyp_inv_1, both
inputs high at rest and never both low). The P multiplexer has these arcs for each of its two
terms, from A_N and B_N to Q and from A and B to Q_N, with S and S_N in the condition. The side
pair of a multiplexer arc is taken fallen, in both senses, and each table holds the worse of the
two. A side pair at rest is faster: on a stand-in of kd_dyp_mux2_1 made from its schematic, an
early run with a straight input edge took 94 ps from A_N to Q with B at rest and 178 ps with B
fallen (typical, 1 fF, 75 ps edge), because the fallen pair's inner node shares the charge of C_S.

Each run has two cycles: the data pin falls in the first evaluation and stays low through the
second, which CLK starts. The pre-discharge table is the worse of the two cycles.

P data inputs are driven by an N inverter
-----------------------------------------

A P stage responds mostly to how low its N input falls, and the N low level depends on the N
output's load: 0.20 V with one P input pair and 2 fF of wiring at typical, 0.34 V with 12 fF. While
the method was chosen (runs on the extracted cells, not kept), a straight edge that stops at the
0.40 V limit of the interface budget made the P arc of the cross-library path below 33 % too slow
(42.9 ps against 32.2 ps in ngspice), and a straight edge down to the N output's real low level made
it 18 to 20 % too fast, because a real N output slows down as it settles. The P data arcs are
therefore characterised with kd_dyn_inv_1 as the driver, as finding C7 of the design review asks.

In each run the N inverter's Q drives the falling pin and its Q_N the other pin of the pair. The
driver's CLK rises, with the table's edge, 0.5 ns after the P stage's CLK has risen, and a capacitor
on each N output sets the slew: nine halvings of 0.01 to 40 fF, in the same ngspice run, find the
load at which the N output falls from 85 % to 45 % of VDD in the table's slew at the N thresholds
(0.01 to 0.3 ns). The arc runs from the N output's 50 % point to the P output's 6 % point. The
largest slews need N loads beyond max_capacitance, where the N low level passes its limit, and the
smallest is out of reach at slow: with no extra load the N inverter falls in 0.014 ns at both
temperatures, and that run stands for the 0.01 ns point. At 0.3 ns the N output ends at 0.47 V at
typical, 0.39 V and 0.37 V at slow and 0.54 V at fast.

Timing across the two libraries
-------------------------------

OpenSTA times an N output into a P input as follows. The arrival time at the N output is taken at
the N library's output threshold (50 %). Where a net joins pins of two libraries, OpenSTA moves the
arrival by the slew times the difference of the driver's output threshold and the load's input
threshold over the driver's slew span, which is zero here, since both are 50 %. It carries the slew
into the load's library in the ratio of the two slew spans, 8 % over 40 %, as if the edge were
straight. It ignores ``output_signal_level`` and voltage maps.

That is consistent with the P tables, because each P data table point was taken with an N inverter
whose output fell with the slew that OpenSTA computes at the P input, from the N output's own 50 %
crossing. The remaining differences are these:

* Another N driver, such as the N multiplexer, settles differently from kd_dyn_inv_1.
* At slow, an N slew below 0.014 ns reads P delays taken at 0.014 ns.
* The N delay counts the P input as a fixed capacitance (its fall capacitance, 1.66 fF at
  typical), while part of that charge flows only as the P output rises.
* A P output that drives a pin or port of another library is moved to that library's thresholds
  in the same linear way, to thresholds that a P output never reaches: in the test below, the
  output port after the P output adds 0.080 ns. Read P arrival times at the P output pin, and let
  P outputs drive only P-library inputs.

``tests/test_cross_library.py`` times CLK to kd_dyn_inv_1 Q (falling) to kd_dyp_inv_1 Q (rising)
with OpenSTA over the committed typical libraries (``tests/cases/cross_library/path.tcl``: CLK slew
0.03 ns, 2 fF of wiring on each N output beside the P input, 3 fF on each P output) and simulates
the same path on the extracted netlists (``path.sp``). The two must agree within 10 %.

.. list-table::
   :header-rows: 1

   * - Point of the path, typical
     - OpenSTA
     - ngspice
   * - CLK to N output Q at 50 %
     - 44.8 ps
     - 42.5 ps
   * - CLK to P output Q at 6 %
     - 76.7 ps
     - 74.7 ps

Capacitance, energy and leakage
-------------------------------

Pin capacitance is charge over swing: the charge that the pin's source delivers on a 50 ps edge,
divided by the swing. CMOS pairs are pulsed together, as the legal input pairs switch, while CLK is
low. A P data pin falls from the N high level (VDD − 0.05 V) to the N low limit (0.40 V) with CLK
high, its pair selected and the stated load of the interface budget on each P output (one stand-in
P input gate and 2 fF), and the swing is the 0.75 V between those levels at typical. Its charge
includes what the P output's rise pulls through the input device, which the N output must supply
(design review P3). The slow value is the worse temperature's.

Internal energy sits on each output's arc from CLK. For an N output ``fall_power`` is the supply
energy during evaluation, which is negative because C_S hands charge back to VDD as its node rises,
and ``rise_power`` is the supply energy during precharge. For a P output ``rise_power`` is the
evaluation, in the run that CLK starts, and ``fall_power`` the pre-discharge, which recharges C_S.
Each has half of C·VDD² taken off, the share that a static timer counts as switching energy of the
load for each toggle.

Leakage is the supply current at the DC operating point in three states: precharge, and evaluation
with either value of the first input. P data inputs stand at the N levels. In evaluation the DC
point is where the floating outputs settle after a long stop of the clock, not the state just after
an evaluation.

Setup and hold
--------------

Every CMOS pair (A of the N inverter and buffer, A, B and S of the N multiplexer, S of the P
multiplexer) has ``setup_rising`` and ``hold_falling`` tables, 3 by 5 over CLK edge (the first,
middle and last) and the five data edges of the delay tables. The other pairs hold the values that
give the checked pair control of the outputs: S = 0 for A, S = 1 for B, and A = 0 with B = 1 for S.
The P multiplexer's data pairs fall from the N high to the N low level on the rising CLK edge.

A trial of an N cell counts as correct when the output that must stay high never sags more than
50 mV below VDD from the rising CLK edge until CLK has fallen to 10 % of VDD, and the output that
evaluates is at or below the corner's low limit when CLK falls through 50 %. A trial of a P cell
counts as correct when the output that must stay low never rises above 0.05 V in the same window,
and the output that evaluates is at or above 0.25 V when CLK falls through 50 %, the P levels of
``signoff/keldyn.toml``. Both outputs carry 1 fF, the lightest load of the tables, where a held
output moves most, and the evaluation lasts half the corner's rated period.

Setup is the least time from the pair's 50 % point to the rising CLK edge's, and hold the least time
from the falling CLK edge's 50 % point to the pair's. Each is found by bisection in one ngspice run:
both ends of the window are tried first, and a run that works at the failing end or fails at the
working end stops the characterisation. The inverter and buffer search setup from −0.3 to 0.5 ns.
A multiplexer first moves the inner node of the selected pair, and a P stage evaluates slowly, so
their inputs may move well into evaluation, and their setup window starts at minus half the period.
Hold is searched from −0.5 to 0.3 ns. The halvings leave a step of 1.6 ps or less, and 2 ps is added
to the last working offset. The complement's rising constraint is the true pin's falling one, since
the pair switches together.

Load limit
----------

``max_capacitance`` on the N outputs is the largest load at which both low levels still meet the
corner's limit, with the swing bench's clock and data and its stated load (one gate of the P-type
input pair and 2 fF for 10 µm of Metal2) plus an extra capacitor found by bisection. The figure in
Liberty is the whole load at that point as charge over swing, and ``lib/keldyn_loads.csv`` gives the
extra capacitance behind it. The P outputs carry the heaviest load of their tables, 8 fF, as
max_capacitance, until a P load limit is defined (``todo:spec:max_capacitance``).

Results
-------

Figures of kd_dyn_inv_1 from the committed Liberty in ``lib/``. kd_dyn_buf_1 is the same layout with
its inputs swapped, and its delay and slew tables equal those of kd_dyn_inv_1 output for output.
Delays are at a CLK slew of 0.03 ns and 6 fF on each output.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - CLK rising to Q falling (evaluation)
     - 54.1 ps
     - 87.8 ps
     - 38.9 ps
   * - CLK falling to Q rising (precharge)
     - 105.5 ps
     - 156.1 ps
     - 72.5 ps
   * - Setup of A, over the table
     - 44 to 416 ps
     - 55 to 425 ps
     - 36 to 399 ps
   * - Hold of A, over the table
     - −18 to 252 ps
     - −60 to 274 ps
     - 7 to 221 ps
   * - max_capacitance of Q and Q_N
     - 18.90 fF
     - 12.52 fF
     - 16.17 fF
   * - Capacitance of CLK and of A
     - 7.81 fF, 1.26 fF
     - 7.51 fF, 1.26 fF
     - 8.13 fF, 1.28 fF
   * - Leakage in precharge and in evaluation
     - 468 pW, 59 pW
     - 556 pW, 481 pW
     - 1248 pW, 35 pW

The longest setups and holds belong to the slowest data edge (0.3 ns) against the fastest CLK edge,
where A is still moving for most of its 0.75 ns ramp.

Figures of kd_dyp_inv_1 from the committed P Liberty, at the second edge (0.006 ns at the P
thresholds, a 75 ps edge) and 3 fF on each output:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - A falling to Q rising
     - 40.9 ps
     - 70.5 ps
     - 26.5 ps
   * - CLK rising to Q rising, A low already
     - 68.9 ps
     - 101.6 ps
     - 48.9 ps
   * - CLK falling to Q falling
     - 121.5 ps
     - 188.5 ps
     - 86.3 ps
   * - Fall and rise capacitance of A
     - 1.66 fF, 1.28 fF
     - 1.54 fF, 1.25 fF
     - 1.79 fF, 1.33 fF
   * - Capacitance of CLK
     - 4.79 fF
     - 4.64 fF
     - 4.95 fF
   * - Leakage in pre-discharge and in evaluation
     - 875 pW, 71 pW
     - 788 pW, 516 pW
     - 3364 pW, 57 pW

The fall capacitance of A is 1.42 fF at slow and −40 °C; the table holds the 125 °C value.

What is checked where
---------------------

``signoff run`` re-simulates delays, slews, capacitance, energy and precharge leakage at sampled grid
points and judges them within 5 % (timing) or a factor of 1.35. It does not simulate the setup and
hold of a precharged cell, the evaluation-state leakage, or max_capacitance, and it runs the slow
corner at 125 °C only. It drives a P data input with a straight ramp between its levels (0.40 V and
VDD − 0.05 V) and takes the input thresholds as shares of those levels, so it starts the P data arcs
at 0.775 V at typical on a slower edge than an N output's, and cannot judge them (``signoff/pending``
names the items). The project's own tests cover those:

.. list-table::
   :header-rows: 1

   * - Figure
     - Test
   * - Delay
     - ``clk_to_q.sp``, written apart from the characteriser, against cell_rise and cell_fall at
       one typical entry, within 5 %
   * - Slow tables
     - the same deck at 125 °C and −40 °C against one slow entry, which must be the slower of the two
   * - Setup and hold
     - ``data_check.sp`` at the stated value (correct) and 30 % short of it (wrong), for one setup
       and one hold entry at typical
   * - max_capacitance
     - the swing bench at slow at the extra load of ``lib/keldyn_loads.csv`` (within 0.30 V) and
       0.3 fF beyond it (past 0.30 V)
   * - P data arc and pre-discharge
     - ``p_data_to_q.sp``, kd_dyp_inv_1 driven by kd_dyn_inv_1, against cell_rise from A (read at
       the N output's slew) and cell_fall from CLK at 3 fF, within 5 %
   * - N-to-P path
     - ``tests/test_cross_library.py``, OpenSTA over both libraries against ngspice, within 10 %

Run count and time
------------------

Each run is one ngspice deck. A setup or hold run tries both ends of its window and then halves
it, 11 to 13 transients. An N arc run has a transient for each load; a P arc run first searches the
driver's load in nine short transients.

.. list-table::
   :header-rows: 1

   * - Cell
     - Capacitance and leakage
     - Load limit
     - Setup and hold
     - Arcs
     - Runs at each corner and temperature
   * - kd_dyn_inv_1, kd_dyn_buf_1
     - 1
     - 1
     - 60
     - 10
     - 72 each
   * - kd_dyn_mux2_1
     - 1
     - 1
     - 180
     - 40
     - 222
   * - kd_dyp_inv_1
     - 1
     - none
     - none
     - 10
     - 11
   * - kd_dyp_mux2_1
     - 1
     - none
     - 60
     - 40
     - 101

The slow corner runs twice, so every figure counts four times.

.. list-table::
   :header-rows: 1

   * - Cells
     - Runs
     - Time on 3 workers
     - Processor time
   * - kd_dyn_inv_1, kd_dyn_buf_1, kd_dyp_inv_1 (``make WORKERS=3``)
     - 620
     - 561 s
     - 27 min
   * - all five, the multiplexers on stand-ins made from their schematics without parasitics
     - 1912
     - 2331 s
     - 114 min

On the two cores of CI the three cells should take about 14 minutes, half their processor time. The five cells need about 57 minutes
of characterisation alone on two cores, and more with extracted parasitics, which is beyond CI's
hour with the rest of ``make test``. Setup and hold of the N multiplexer (720 runs) and the P
multiplexer's arcs (160 runs of two cycles) take most of it, so the count must come down before the
multiplexers join ``make``.
