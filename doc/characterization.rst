Characterisation
================

``python -m keldyn.characterize`` turns the netlists that ``signoff extract`` writes into one
Liberty file per corner. ``make`` runs it into ``build/lib/`` and ``make update`` copies the result
to ``lib/``. Every run is an ngspice deck with one thread in a run folder of its own worker, and the
worker count is ``--workers`` (``make WORKERS=N``), by default the machine's cores.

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

Delay and slew tables are 5 by 5: CLK slews of 0.01, 0.03, 0.07, 0.15 and 0.3 ns by loads of 1, 3, 6,
11 and 20 fF on each output. Every input has a max_transition of 0.3 ns and every output a
min_capacitance of 1 fF, the edges of the grid. The load goes on Q and Q_N together, as a P-type input pair loads both.
One deck covers one arc, corner, temperature and slew, and runs all five loads in turn.

Thresholds
----------

An N-type output falls from VDD only to its low level, at most 0.30 V at slow and 0.40 V at typical
and fast. The library therefore measures slews between 45 % and 85 % of VDD and delays at 50 %. The
lower slew threshold lies 0.19 V above the limit at slow, 0.14 V at typical and 0.19 V at fast.
These thresholds are set once in each library's header, and CLK and the data inputs, which swing
full rail, use the same ones.

Arcs
----

Each output has one timing arc from CLK, negative unate, with the condition under which it
switches (for Q of kd_dyn_inv_1, ``A & !A_N``). The rising CLK edge evaluates and gives
``cell_fall`` and ``fall_transition``; the falling edge precharges and gives ``cell_rise`` and
``rise_transition``. The precharge is taken after 2 ns of evaluation, from the settled low level.
The function of Q is ``!(CLK & A)``, which is true in both phases. The data inputs have no delay arc,
because they must not move while CLK is high.

Capacitance, energy and leakage
-------------------------------

Pin capacitance is charge over swing: the charge that the pin's source delivers on a 50 ps edge,
divided by VDD. A and A_N are pulsed together, as the legal input pairs switch, while CLK is low.

Internal energy sits on each output's arc from CLK. ``fall_power`` is the supply energy during
evaluation, which is negative because C_S hands charge back to VDD as its node rises, and
``rise_power`` is the supply energy during precharge. Each has half of C·VDD² taken off, the share
that a static timer counts as switching energy of the load for each toggle.

Leakage is the supply current at the DC operating point in three states: precharge, and evaluation
with either input high. In evaluation the DC point is where the floating outputs settle after a
long stop of the clock, not the state just after an evaluation.

Setup and hold
--------------

A and A_N have ``setup_rising`` and ``hold_falling`` tables, 3 by 5 over CLK slew (0.01, 0.07 and
0.3 ns) and the five data slews of the delay tables. A trial counts as correct when the output that must stay high never sags
more than 50 mV below VDD from the rising CLK edge until CLK has fallen to 10 % of VDD, and the output
that evaluates is at or below the corner's low limit when CLK falls through 50 %. Both outputs carry
1 fF, the lightest load of the tables, where a held output sags most, and the evaluation lasts half
the corner's rated period.

Setup is the least time from A's 50 % point to the rising CLK edge's, and hold the least time from
the falling CLK edge's 50 % point to A's. Each is found by bisection in one ngspice run: both ends of
the window are tried first (setup −0.3 to 0.5 ns, hold −0.5 to 0.3 ns), and a run that works at the
failing end or fails at the working end stops the characterisation. Nine halvings leave a step of
1.6 ps, and 2 ps is added to the last working offset. A_N's rising constraint is A's falling one,
since the pair switches together.

Load limit
----------

``max_capacitance`` on Q and Q_N is the largest load at which both low levels still meet the
corner's limit, with the swing bench's clock and data and its stated load (one gate of the P-type
input pair and 2 fF for 10 µm of Metal2) plus an extra capacitor found by bisection. The figure in
Liberty is the whole load at that point as charge over swing, and ``lib/keldyn_loads.csv`` gives the
extra capacitance behind it.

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

What is checked where
---------------------

``signoff run`` re-simulates delays, slews, capacitance, energy and precharge leakage at sampled grid
points and judges them within 5 % (timing) or a factor of 1.35. It does not simulate the setup and
hold of a precharged cell, the evaluation-state leakage, or max_capacitance, and it runs the slow
corner at 125 °C only. The project's own tests in ``tests/test_characterize.py`` cover those:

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
