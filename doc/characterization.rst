Characterisation
================

``python -m keldyn.characterize`` turns the netlists that ``signoff extract`` writes into two Liberty
files per corner: ``keldyn_CORNER.lib`` holds the N-type cells (kd_dyn_inv_1, kd_dyn_buf_1 and
kd_dyn_mux2_1) and ``keldyn_p_CORNER.lib`` (library ``keldyn_p_CORNER``) the P-type cells
(kd_dyp_inv_1 and kd_dyp_mux2_1). ``make`` runs it into ``build/lib/`` and ``make update`` copies the
result to ``lib/``. Every run is an ngspice deck with one thread in a run folder of its own worker,
and the worker count is ``--workers`` (``make WORKERS=N``), by default the machine's cores. At the
end the characteriser prints the runs, transients and ngspice processor seconds of each cell and
corner, and writes them to ``build/characterize/seconds.csv``.

Corners and grid
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
   * - typ_1p20V_25C
     - tt
     - 1.20 V
     - 25 °C
   * - slow_1p08V_125C
     - ss
     - 1.08 V
     - 125 °C
   * - slow_1p08V_m40C
     - ss
     - 1.08 V
     - −40 °C
   * - fast_1p32V_m40C
     - ff
     - 1.32 V
     - −40 °C

The kit has no slow corner at −40 °C. It is a corner of its own here because the N evaluation is up
to 27 % slower there than at 125 °C, so a slow table that held one temperature would be optimistic
at the other. Each corner's tables hold its own temperature only, which is the temperature at which
signoff simulates them again.

The kit's own cells have no Liberty at slow and −40 °C. ``make kit_cold_derate``
(``keldyn/studies/kit_cold_derate.py``) simulates the kit's transistor netlists of the cells that
the routed block uses (sg13g2_dllr_1, sg13g2_buf_1 to sg13g2_buf_16 and sg13g2_dlygate4sd3_1) at
ss and 1.08 V at 125 °C and −40 °C, on the arcs that the block's paths use, at input edges of
0.0186, 0.0966 and 0.3294 ns and two loads of each cell's own table, and bisects the latch's setup
and hold. ``lib/kit_cold_derate.csv`` holds every delay and its ratio; at 125 °C the simulated delays
lie within 0.874 to 0.978 of the kit's slow Liberty at each cell's heavier load. The block's timing
at slow_1p08V_m40C derates each kit cell's slow_1p08V_125C tables by the largest ratio over its
arcs for late paths (1.124 for the latch to 1.194 for sg13g2_buf_16) and the smallest for early
ones (0.968 to 0.980; 0.792 and 0.883 for the delay cell, which is faster cold). Slews are not
derated. The study takes about 40 s on two workers (doc/block.rst, "Timing at four corners").

Both libraries use the same five input edges, 25, 75, 175, 375 and 750 ps from 0 V to VDD, and
each gives them as slews at its own thresholds: 0.01, 0.03, 0.07, 0.15 and 0.3 ns in the N library
and 0.002, 0.006, 0.014, 0.03 and 0.06 ns in the P library. The N tables have loads of 1, 3, 6, 11
and 20 fF on each output. The P tables have 1, 2, 3, 5 and 8 fF, because a P output at the slow
corner and −40 °C, with a 0.40 V N low level ahead of it, rises only 0.19 V with 8 fF and 0.07 V
with 20 fF (a probe on the extracted cell, not kept), below the 0.25 V of its levels. Every input
has a max_transition of the largest slew, and every output a min_capacitance of the lightest load.
The load goes on Q and Q_N together. One deck covers one arc, corner and edge, and runs all five
loads in turn. The longest time step is 25 ps in an N run and 40 ps in a P run, and the error
control sets the step near the edges. Against a tenth of the edge (at most 5 ps) and 10 ps, no
delay, slew or charge moved by more than 0.8 % in probes at typical, and a charge tolerance
(chgtol) of 1e-16 C against 1e-17 C moved none by more than 1 %.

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

Each data run has one cycle: the data pin falls in the evaluation, and CLK pre-discharges. 0.3 ns
before CLK falls, switches part the P pins from the driver and hold them at the configured N levels
(``nlow`` and VDD − 0.05 V), as signoff drives them. A clock run, a second deck without the driver,
then starts from the DC point of precharge with the pins at those levels, and CLK rises and falls
once; it gives the CLK rising
arc and a second pre-discharge, and the pre-discharge tables take the worse of the two runs. The
clock run starts from DC because the node between M2 and the input pair floats in precharge and
keeps the charge of the evaluation before it: at typical, 75 ps CLK edge and 1 fF, kd_dyp_inv_1's
CLK rising arc is 80.7 ps from DC and 69.0 ps after an evaluation.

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
on each N output sets the slew. The arc runs from the N output's 50 % point to the P output's 6 %
point.

The load is found once for each driven pin, corner and edge, in a run of its own that comes before
the arc runs, with the P outputs at 1 fF and the other pair in the first side state of the term;
the arc runs of both side states then use it. The run first finds, in nine halvings of 0.01 to
40 fF in log space, the largest extra load at which the driver's output is still at the corner's N
low limit half the rated period after its CLK edge, as a driver within its max_capacitance is.
A slew that this load reaches comes from a smaller load alone. For each edge the run brackets the
load between two first guesses (2 and 12 fF for the first edge, and the load of the edge before and
four times it for the others), widens the bracket where both guesses lie on one side, and then takes
bisection and false position steps in log space in turn, at most eight, until the N output falls
from 85 % to 45 % of VDD within 2 % of the table's slew at the N thresholds (0.01 to 0.3 ns). A
slower edge keeps the load at its limit and comes from a wire resistance between the driver and
the P pins, found in the same way between 1 Ω and 1 MΩ. The characteriser stops if the slew found
is more than 4 % off. The smallest slew is out of reach at both slow corners: with no extra load
the N inverter falls in 0.014 ns, and that run stands for the 0.01 ns point. At typical the two
largest slews come from a wire (37 kΩ and 94 kΩ behind 16.15 fF for kd_dyp_inv_1), and at slow
and −40 °C the P multiplexer then takes 1.46 to 1.71 ns from the 0.3 ns edge, so the first
evaluation of a P data run lasts 3 ns at the slow corners and 2 ns elsewhere.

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
The P multiplexer's data pairs fall from the N high level to the corner's N low limit (0.30 V at
both slow corners, 0.40 V at typical and fast) on the rising CLK edge. CLK is high for half the
rated period between its 50 % points.

A trial of an N cell counts as correct when the output that must stay high never sags more than
50 mV below VDD from the rising CLK edge until CLK has fallen to 10 % of VDD, and the output that
evaluates is at or below the corner's low limit when CLK falls through 50 %. A trial of a P cell
counts as correct when the output that must stay low never rises above 0.05 V in the same window,
and the output that evaluates is at or above 0.25 V when CLK falls through 50 %, the P levels of
``signoff/keldyn.toml``. Both outputs carry 1 fF, the lightest load of the tables, where a held
output moves most.

A setup trial must also keep the supply charge of each period. The run integrates the cell's supply
current on a capacitor, and takes the charge from the rising CLK edge's 50 % point, where the benches
start a period, until 0.3 ns after CLK has fallen, when the precharge has restored what the
evaluation took. A trial counts as correct only where that charge lies within 0.025 fC of the
charge with the pair's edge at the window's working end (0.5 ns before CLK), taken once for each CLK
edge. The reason is that the charge an input edge couples into the cell through the gate
capacitance of its devices flows back to VDD while the precharge devices are on, but to C_S and VSS
once evaluation has begun, and a late edge moves charge across the period boundary: out of the
period before the CLK edge and into the one it starts. 0.025 fC is a quarter of the spread limit,
so that the shifts of those two periods and a nominal spread of up to 0.05 fC stay within 0.1 fC.
The setup is therefore the later of the edge at which the outputs are still correct and the edge at
which the charge is still within its limit (design review, finding M2). At typical a select edge of
the N multiplexer that meets the slowest CLK edge lowers the charge of a whole trial by up to
0.38 fC with both outputs correct, and the charge of an edge at the working end changed by less
than 0.01 fC over the five data edges.

Setup is the least time from the pair's 50 % point to the rising CLK edge's, and hold the least time
from the falling CLK edge's 50 % point to the pair's. The 30 points of a pair's two tables (the
pair rising and falling) are searched in one ngspice run, each bracket started from neighbouring
points:

* The falling edge's table comes second, and each of its points starts from the rising edge's value
  at the same point with a bracket of ±6 ps. The rules below are those of the rising edge's table.
* The first point of the first and of the third row searches the whole window. Both of its ends
  are tried first, and a run that works at the failing end or fails at the working end stops the
  characterisation, naming the cell, pin, check and corner.
* Along the first row a point takes its neighbour, or extrapolates from the two before it by edge
  time, with a bracket of ±8 ps plus half the edge difference, or ±8 ps plus a tenth of the step
  it predicts. The second row starts from the first row's point with a bracket of ±83 ps.
* Every other point takes its row neighbour plus the change that the row above showed between the
  same two columns, with a bracket of ±12 ps.
* A bracket whose trials all failed or all worked is left in steps of 8, 16, 32 ps and so on,
  towards the window's end, until the verdict changes; past the window's end the run stops as
  above.
* Each bracket is halved until it is 5 ps wide or less, and 5 ps is added to the last working
  offset, so that every table value is late by 0 to 10 ps.
* A setup must also work 100 ps above the edge found, because a late edge can move the supply charge
  in a band of offsets above a working one. Where it fails there, the search goes on above it.

An island of failing offsets that lies more than 100 ps above the edge found, above a working
offset at 100 ps, would still be missed. The inverter and buffer search setup from −0.3 to 0.5 ns.
A multiplexer first moves the inner node of the selected pair, and a P stage evaluates slowly, so
their inputs may move well into evaluation, and their setup window starts at minus half the period.
Hold is searched from −0.5 to 0.3 ns. Trials use reltol 1e-4, with a longest step of 20 ps in a
setup trial and 50 ps in a hold trial, which judges levels only; the longer step moved the held
level by 1.5 mV near its limit, where reltol 1e-3 moved it by 9 mV (typical, in
``data_check.sp``). The complement's rising constraint is the true pin's falling one,
since the pair switches together.

Load limit
----------

``max_capacitance`` on the N outputs is the whole load at which the nominal low level meets the
corner's limit (0.30 V at both slow corners, 0.40 V at typical and fast), less a margin for
mismatch. On kd_dyn_mux2_1 it is the smaller of that and the lane limit below. The load is the one that the swing and nmux benches state: the A/A_N pair of the P cell
that the outputs drive, as drawn and extracted, 2 fF for 10 µm of Metal2 on each output, and an
extra capacitor. kd_dyn_inv_1 and kd_dyn_buf_1 drive a kd_dyp_inv_1, and kd_dyn_mux2_1 drives a
kd_dyp_mux2_1 that selects A with its B pair held high. The P cell runs on the same clock from a
supply of its own, and its outputs carry one stand-in P input gate and 2 fF, as in the nora bench.

The characteriser (``keldyn/characterize/maxcap.py``) finds the edge by bisecting the extra
capacitor between 0.1 and 30 fF in nine steps, so the working point lies at most 0.06 fF short of
the true edge. Both outputs must reach the limit, with the swing bench's clock and data. The edge is
the whole load at the working point as charge over swing, taken from the current into Q while it
falls. The margin is 3σ divided by the slope, where σ is the spread of the low level over 30
mismatch samples at the edge and the slope is the rise of the nominal low level per fF of whole load
between two runs 1 fF of extra load either side of it. Q and Q_N each have a margin, and the larger
one applies to both pins. ``lib/keldyn_loads.csv`` gives the edge, the margin and the extra load
behind each figure.

Mismatch study
~~~~~~~~~~~~~~

σ and the slope come from one committed study, ``keldyn/studies/low_mismatch.py``, whose result is
``lib/keldyn_low_mismatch.csv``. The characteriser reads that file and stops when an entry is
missing or garbled, holds fewer than 30 samples, or gives a σ or slope that is not positive. Rerun
the study with ``make low_mismatch`` whenever the extracted netlists change, and commit its file
with the Liberty. It takes about 5 minutes on 3 workers: 32 ngspice runs for each cell and corner, and
31 in ``signoff sim`` for the check.

Mismatch is drawn by ngspice from the kit's own sections of ``cornerMOSlv.lib``
(``mos_tt_mismatch``, ``mos_ss_mismatch`` and ``mos_ff_mismatch``). Each adds Pelgrom-scaled
threshold and mobility offsets and width and length offsets to every sg13_lv device on top of its
process corner, so the study covers all four corners. Every sample is one ngspice run with
``.option seed=N``, N from 1 to 30, the way signoff draws its own samples. All devices vary,
those of the P load cell included.

The study checks its method at one point. σ of kd_dyn_inv_1's Q at slow_1p08V_125C is compared
with 30 samples that ``signoff sim`` draws on the swing bench at the same extra load (9.15176 fF).
The study gave 0.891 mV and signoff 0.850 mV, with nominal levels of 0.29938 V and 0.29937 V. The
study fails when the two σ differ by more than a factor of 1.4 or the two levels by more than 1 mV.
Two independent sets of 30 samples differ in σ by about 19 % by chance, so a factor of 2 stands
out.

The figures below were made by ``make low_mismatch`` on the extracted netlists and agree to the
digits shown with ``maxcap.search`` run for the three cells at every corner. σ and the slope are
those of the output that sets the margin (Q unless marked). The last column is the low level's
limit, which is max_capacitance except where the lane limit of kd_dyn_mux2_1 is lower.

.. list-table:: typ_1p20V_25C (limit 0.40 V)
   :header-rows: 1

   * - Cell
     - Edge load
     - σ
     - Slope
     - Margin
     - Low-level limit
   * - kd_dyn_inv_1
     - 18.946 fF
     - 0.876 mV
     - 11.02 mV/fF
     - 0.239 fF
     - 18.708 fF
   * - kd_dyn_buf_1
     - 18.946 fF
     - 0.876 mV
     - 11.04 mV/fF
     - 0.238 fF
     - 18.708 fF
   * - kd_dyn_mux2_1
     - 24.218 fF
     - 0.473 mV
     - 7.05 mV/fF
     - 0.201 fF
     - 24.017 fF

.. list-table:: slow_1p08V_125C (limit 0.30 V)
   :header-rows: 1

   * - Cell
     - Edge load
     - σ
     - Slope
     - Margin
     - Low-level limit
   * - kd_dyn_inv_1
     - 12.630 fF
     - 0.891 mV
     - 12.17 mV/fF
     - 0.220 fF
     - 12.411 fF
   * - kd_dyn_buf_1
     - 12.631 fF
     - 0.891 mV
     - 12.17 mV/fF
     - 0.220 fF
     - 12.411 fF
   * - kd_dyn_mux2_1
     - 13.805 fF
     - 0.648 mV
     - 7.63 mV/fF
     - 0.255 fF
     - 13.551 fF

.. list-table:: slow_1p08V_m40C (limit 0.30 V)
   :header-rows: 1

   * - Cell
     - Edge load
     - σ
     - Slope
     - Margin
     - Low-level limit
   * - kd_dyn_inv_1
     - 13.678 fF
     - 0.957 mV
     - 11.79 mV/fF
     - 0.244 fF
     - 13.435 fF
   * - kd_dyn_buf_1
     - 13.677 fF
     - 0.957 mV
     - 11.79 mV/fF
     - 0.243 fF
     - 13.434 fF
   * - kd_dyn_mux2_1
     - 15.505 fF
     - 2.140 mV (Q_N)
     - 10.16 mV/fF
     - 0.632 fF
     - 14.874 fF

.. list-table:: fast_1p32V_m40C (limit 0.40 V)
   :header-rows: 1

   * - Cell
     - Edge load
     - σ
     - Slope
     - Margin
     - Low-level limit
   * - kd_dyn_inv_1
     - 16.221 fF
     - 0.900 mV
     - 12.79 mV/fF
     - 0.211 fF
     - 16.010 fF
   * - kd_dyn_buf_1
     - 16.221 fF
     - 0.900 mV
     - 12.79 mV/fF
     - 0.211 fF
     - 16.010 fF
   * - kd_dyn_mux2_1
     - 20.099 fF
     - 0.534 mV
     - 7.79 mV/fF
     - 0.205 fF
     - 19.893 fF

Note that kd_dyn_mux2_1 at slow and −40 °C has two to four times the σ of the other corners. Its
outputs are still falling when they are sampled 10 ps before CLK falls, so the level follows the
drive of the series pull-down devices and their mismatch, and the slope is steeper too (10.2 mV/fF
against 7.6 mV/fF at 125 °C). Each sample's levels are in ``build/study/low_mismatch/samples.csv``
after a run.

The rows ``n_low_slow_inv_q_mismatch_at_max_load`` and ``..._cold`` run the swing bench with 30
samples at the extra load that puts kd_dyn_inv_1 at its max_capacitance (8.933 fF at 125 °C and
10.077 fF at −40 °C). In ``signoff sim signoff/keldyn.toml swing --samples 30`` at those loads the
highest sample was 0.2983 V at 125 °C and 0.2986 V at −40 °C.

Lane limit
~~~~~~~~~~

A kd_dyn_mux2_1 loaded to its low level's limit takes the whole evaluation to reach that level, so
the kd_dyp_mux2_1 that it drives in a lane starts late. In the lane both data pairs of the P
multiplexer fall every cycle and share its C_S, and at slow and −40 °C the lane's P difference
fell to 0.160 V at the low level's limit. ``keldyn/characterize/lane.py`` therefore runs
``benches/lane.sp`` itself, with the same extra capacitor on all four N outputs, and bisects that
capacitor over the same window and steps as the low-level search. A trial passes as the lane
bench judges a trial of its fmax search: every cycle correct, the P difference at least 0.20 V, the
P outputs pre-discharged to 0.05 V, the N outputs low to the corner's limit and precharged to
VDD − 0.05 V. The clock is 636.7 MHz, the 625 MHz that the 500 MHz rating needs plus the last step
of the lane's fmax search (11.7 MHz), so the search reports at least 625 MHz at any load within the
edge. The lane's whole load is its extra capacitor plus the wire and P pin that the low-level search
measured.

The lane's margin comes from ``keldyn/studies/lane_mismatch.py`` (``make lane_mismatch``, about 9
minutes on 4 workers), whose result is ``lib/keldyn_lane_mismatch.csv``. It draws 30 samples of the
whole lane at the edge and takes two nominal runs 1 fF either side of it for each figure's slope
toward its limit. Each figure is the worst of eight cycles, both senses and both N multiplexers, so
mismatch in either direction moves its mean toward the limit: at slow and −40 °C the P difference's
mean was 38 mV below its nominal value. The margin of a figure is therefore the load that puts the
mean 3σ inside the limit, and the larger of the P difference's and the N low level's applies. The
characteriser confirms the study's edge with a run at it and one a step beyond, and stops when the
study is missing, out of date or garbled. The study checks its method against 30 samples of
``signoff sim`` on the lane bench at the same point: σ of the P difference at slow and −40 °C was
19.169 mV in the study and 19.156 mV in signoff, with nominal values of 0.20186 V and 0.20259 V.

.. list-table:: kd_dyn_mux2_1 in the lane at 636.7 MHz (``make lane_mismatch`` and ``make``)
   :header-rows: 1

   * - Corner
     - Edge load
     - Setting figure
     - Nominal / mean
     - σ
     - Slope
     - Margin
     - max_capacitance
   * - typ_1p20V_25C
     - 23.692 fF
     - N low level
     - 0.4000 / 0.4017 V
     - 1.155 mV
     - 8.76 mV/fF
     - 0.593 fF
     - 23.099 fF (lane)
   * - slow_1p08V_125C
     - 12.929 fF
     - N low level
     - 0.2999 / 0.3019 V
     - 1.399 mV
     - 10.31 mV/fF
     - 0.592 fF
     - 12.338 fF (lane)
   * - slow_1p08V_m40C
     - 10.425 fF
     - P difference
     - 0.2019 / 0.1634 V
     - 19.169 mV
     - 45.95 mV/fF
     - 2.048 fF
     - 8.377 fF (lane)
   * - fast_1p32V_m40C
     - 20.215 fF
     - N low level
     - 0.3999 / 0.4006 V
     - 0.392 mV
     - 7.86 mV/fF
     - 0.231 fF
     - 19.894 fF (low level)

At typical, fast and slow and 125 °C the N low level sets the lane's edge, since evaluation at
636.7 MHz is 0.21 ns shorter than at the rated clock, and at slow and −40 °C the P difference does.
The lane limit is the lower at three corners, and at slow and −40 °C it leaves 4.65 fF for wire and
further P inputs beyond the 10 µm of Metal2 and the P pin of the stated load, against the 6 fF of
the interface budget, which the levels of every cell still meet.

The P outputs carry the heaviest load of their tables, 8 fF, as max_capacitance, until a P load
limit is defined (``todo:spec:max_capacitance``).

Results
-------

Figures from the Liberty in ``lib/``, written by ``make liberty`` on two pinned cores (the run of
the table under "Run count and time"). kd_dyn_buf_1 is the same layout with its inputs swapped, and
its delay and slew tables equal those of kd_dyn_inv_1 output for output. N delays are at a CLK slew
of 0.03 ns and 6 fF on each output.

.. list-table:: kd_dyn_inv_1
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - CLK rising to Q falling (evaluation)
     - 54.1 ps
     - 81.5 ps
     - 87.8 ps
     - 38.9 ps
   * - CLK falling to Q rising (precharge)
     - 105.5 ps
     - 156.0 ps
     - 155.9 ps
     - 72.5 ps
   * - Setup of A, over the table
     - 61 to 420 ps
     - 83 to 428 ps
     - 77 to 481 ps
     - 42 to 402 ps
   * - Hold of A, over the table
     - −12 to 253 ps
     - −59 to 268 ps
     - −132 to 277 ps
     - 7 to 222 ps
   * - max_capacitance of Q and Q_N
     - 18.71 fF
     - 12.41 fF
     - 13.43 fF
     - 16.01 fF
   * - Capacitance of CLK and of A
     - 7.80 fF, 1.26 fF
     - 7.50 fF, 1.25 fF
     - 7.48 fF, 1.26 fF
     - 8.13 fF, 1.28 fF
   * - Leakage in precharge and in evaluation
     - 468 pW, 59 pW
     - 556 pW, 481 pW
     - 57 pW, 0.081 pW
     - 1248 pW, 35 pW

.. list-table:: kd_dyn_mux2_1
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - CLK rising to Q falling, slower side state
     - 125.8 ps
     - 210.5 ps
     - 237.2 ps
     - 85.0 ps
   * - CLK falling to Q rising
     - 74.9 ps
     - 107.9 ps
     - 113.2 ps
     - 52.8 ps
   * - Setup of A, over the table
     - 54 to 371 ps
     - 71 to 396 ps
     - 66 to 457 ps
     - −3 to 352 ps
   * - Setup of S, over the table
     - 77 to 362 ps
     - −134 to 348 ps
     - −366 to 360 ps
     - 92 to 418 ps
   * - Hold of A and of S, over the tables
     - −196 to 77 ps, −39 to 158 ps
     - −258 to 86 ps, −82 to 202 ps
     - −315 to 96 ps, −146 to 227 ps
     - −147 to 52 ps, −32 to 108 ps
   * - max_capacitance of Q and Q_N
     - 23.10 fF
     - 12.34 fF
     - 8.38 fF
     - 19.89 fF
   * - Capacitance of CLK, A and S
     - 11.63, 1.25, 3.89 fF
     - 11.24, 1.24, 3.87 fF
     - 11.20, 1.25, 3.88 fF
     - 12.04, 1.27, 3.92 fF

A negative setup lets the input move after CLK has risen, and a negative hold before CLK falls.
The CLK rising arcs of the P cells are taken from the DC point of precharge, which is slower than
after an evaluation (design review, finding K5): kd_dyp_mux2_1 takes 594 ps at slow and −40 °C.
The multiplexer's select may move well after CLK rises because its select devices sit next to the
outputs and the data devices next to the tail.

Figures of the P cells, at the second edge (0.006 ns at the P thresholds, a 75 ps edge) and 3 fF on
each output:

.. list-table:: kd_dyp_inv_1
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - A falling to Q rising
     - 40.9 ps
     - 57.2 ps
     - 70.3 ps
     - 26.4 ps
   * - CLK rising to Q rising, A low already
     - 95.2 ps
     - 133.3 ps
     - 186.0 ps
     - 56.8 ps
   * - CLK falling to Q falling
     - 118.2 ps
     - 184.0 ps
     - 174.3 ps
     - 85.2 ps
   * - Fall and rise capacitance of A
     - 1.66 fF, 1.28 fF
     - 1.61 fF, 1.25 fF
     - 1.50 fF, 1.26 fF
     - 1.79 fF, 1.33 fF
   * - Leakage in pre-discharge and in evaluation
     - 875 pW, 71 pW
     - 788 pW, 516 pW
     - 68 pW, 0.48 pW
     - 3364 pW, 57 pW

.. list-table:: kd_dyp_mux2_1
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - A_N falling to Q rising
     - 113.9 ps
     - 173.2 ps
     - 251.7 ps
     - 73.5 ps
   * - CLK rising to Q rising, A_N low already
     - 235.5 ps
     - 338.2 ps
     - 593.6 ps
     - 123.7 ps
   * - CLK falling to Q falling
     - 165.3 ps
     - 257.3 ps
     - 253.7 ps
     - 113.3 ps
   * - Setup of S, over the table
     - −385 to 2 ps
     - −433 to −169 ps
     - −137 to 256 ps
     - −240 to 161 ps
   * - Hold of S, over the table
     - −111 to 199 ps
     - −161 to 264 ps
     - −225 to 236 ps
     - −45 to 155 ps
   * - Fall and rise capacitance of A
     - 1.99 fF, 1.46 fF
     - 1.89 fF, 1.42 fF
     - 1.81 fF, 1.45 fF
     - 2.04 fF, 1.54 fF

At slow and −40 °C the P multiplexer rises from the slowest N input edge in 1.46 to 1.71 ns, past
half the rated period; that point comes from an N driver at its load limit and a wire resistance
(see "P data inputs are driven by an N inverter").

What is checked where
---------------------

``signoff run`` re-simulates delays, slews, capacitance, energy and precharge leakage at sampled grid
points, each corner at its own temperature, and judges them within 5 % (timing) or a factor of
1.35. It does not simulate the setup and hold of a precharged cell, the evaluation-state leakage,
or max_capacitance. It drives a P data input with a straight ramp between its levels (``nlow`` and
VDD − 0.05 V) and takes the input thresholds as shares of those levels, so it starts the P data
arcs on a slower edge than an N output's, and cannot judge them (``signoff/pending`` names the
items). The project's own tests cover those:

.. list-table::
   :header-rows: 1

   * - Figure
     - Test
   * - Delay
     - ``clk_to_q.sp``, written apart from the characteriser, against cell_rise and cell_fall at
       one typical entry, within 5 %
   * - Slow tables
     - the same deck against one cell_fall and one fall_transition entry of each slow corner at its
       own temperature, within 5 %, and the −40 °C entry more than 5 % slower than the 125 °C one
   * - Setup and hold
     - ``data_check.sp`` at the stated value (correct) and 30 % short of it (wrong), for one setup
       and one hold entry at typical
   * - Setup on the charge
     - the nmux bench with each pair at its setup of the corner's Liberty (rows
       ``n_mux_charge_spread_setup_*`` and ``n_mux_correct_setup_*``)
   * - max_capacitance
     - the swing bench at both slow corners at the extra load of ``lib/keldyn_loads.csv`` (within
       0.30 V) and 0.3 fF beyond it (past 0.30 V), and the Liberty's figure against the edge less
       the margin
   * - P data arc and pre-discharge
     - ``p_data_to_q.sp``, kd_dyp_inv_1 driven by kd_dyn_inv_1, against cell_rise from A (read at
       the N output's slew) and cell_fall from CLK at 3 fF, within 5 %
   * - N-to-P path
     - ``tests/test_cross_library.py``, OpenSTA over both libraries against ngspice, within 10 %

Run count and time
------------------

Each run is one ngspice deck. A setup or hold run searches both tables of one pair and check. An N
arc run has a transient for each load. A driver run finds the load limit and then the driver's
load or wire for each of the five edges, and the P arc runs of that pin and edge take them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Capacitance and leakage
     - Load limit
     - Setup and hold
     - Driver
     - Arcs
     - Runs at each corner
   * - kd_dyn_inv_1, kd_dyn_buf_1
     - 1
     - 1
     - 2
     - none
     - 10
     - 14 each
   * - kd_dyn_mux2_1
     - 1
     - 1
     - 6
     - none
     - 40
     - 48
   * - kd_dyp_inv_1
     - 1
     - none
     - none
     - 2
     - 10
     - 13
   * - kd_dyp_mux2_1
     - 1
     - none
     - 2
     - 4
     - 40
     - 47

``time taskset -c 6,7 make liberty WORKERS=2``, with the extracted netlists already built, took
14 minutes 38 seconds for the five cells at the four corners, 544 runs and 1740 seconds of ngspice
processor time (28 minutes 32 seconds of user time in all, with Python's), within the 15 minutes
of the budget by 22 seconds. The two lane runs that confirm kd_dyn_mux2_1's lane limit at each
corner take 15 to 25 seconds of that. The margin is thin: before the lane limit the same command
on cores 0 and 1 took 14 minutes 38 seconds once and 16 minutes 34 seconds earlier that day, and an
unchanged part (the N arcs) up to 1.5 times as long in one run as in another, so the speed of the
machine moves the figure by more than the margin. The characteriser wrote the figures below to
``build/characterize/seconds.csv``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Transients
     - Setup and hold
     - Driver
     - Arcs
     - Load limit and pins
     - ngspice seconds
   * - kd_dyn_inv_1
     - typ_1p20V_25C, slow_1p08V_125C, slow_1p08V_m40C, fast_1p32V_m40C
     - 342, 334, 331, 347
     - 24.7, 21.8, 19.0, 21.9 s
     - none
     - 5.3, 4.2, 6.7, 6.9 s
     - 2.9, 2.8, 2.5, 2.5 s
     - 32.9, 28.8, 28.1, 31.3 s
   * - kd_dyn_buf_1
     - the same
     - 344, 339, 345, 355
     - 20.1, 20.9, 19.2, 23.9 s
     - none
     - 4.9, 6.2, 7.1, 6.3 s
     - 2.6, 2.6, 2.0, 2.7 s
     - 27.5, 29.8, 28.3, 32.9 s
   * - kd_dyn_mux2_1
     - the same
     - 1127, 1146, 1139, 1126
     - 135.6, 123.7, 111.8, 125.2 s
     - none
     - 35.6, 38.6, 36.8, 37.6 s
     - 27.5, 19.5, 18.4, 23.5 s
     - 198.7, 181.7, 167.0, 186.3 s
   * - kd_dyp_inv_1
     - the same
     - 214, 208, 200, 210
     - none
     - 17.5, 14.9, 10.6, 9.6 s
     - 15.4, 16.5, 15.0, 18.9 s
     - 0.4, 0.4, 0.7, 0.6 s
     - 33.3, 31.8, 26.3, 29.1 s
   * - kd_dyp_mux2_1
     - the same
     - 906, 888, 847, 897
     - 38.8, 24.9, 29.2, 26.2 s
     - 46.5, 33.2, 33.5, 35.3 s
     - 95.0, 86.1, 106.1, 86.5 s
     - 1.0, 1.0, 2.0, 1.0 s
     - 181.3, 145.2, 170.8, 149.1 s

That is 348 seconds of processor time, or about three minutes on two cores, for an average
cell at four corners. Before these changes the same five cells, with the slow corner at two
temperatures, took 1912 runs and about 114 processor minutes (schematic stand-ins of the
multiplexers). The levers, in the order of what they saved: the two tables of a pair searched in
one run with brackets from neighbouring points and from the other edge's table, a resolution of
5 ps in place of 1.6 ps, longer steps in the hold trials, longest steps of
25 ps and 40 ps in the arc runs with a charge tolerance of 1e-16 C, the driver's load found once
for each pin and edge instead of in every arc run, and the load limit confirmed at the committed
study's edge by two runs instead of searched. No grid point was dropped.
