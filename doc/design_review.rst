Design review
=============

The design is checked by giving a reader who is new to it only the
requirements and the architecture. That reader looks for faults and must
back each one with a failing case. Every finding is kept here with its
failing case, its severity, the fix now in the architecture and the test or
run that covers it. Where that test does not exist yet, the milestone that
will build it is named, and its row stands in ``signoff/pending`` as
``todo:ITEM``. If you change the architecture, the change goes through the
same review and its findings are added to this page.

The findings of the design review of the architecture came from reading the
architecture, the reference "Race-free NORA-based cascaded dynamic CML", the
signoff manual and the kit's files, with hand calculations. No simulation was
run for them. The arithmetic of R1, R2 and R11 was repeated with the same
result. R4 and R8 rest on scaling and per-run estimates, which the first runs
will replace.
The slow-corner probe figures quoted in R2 and R4 come from ngspice runs with
ideal capacitors that are not kept in the project. Eq. 2 is the sizing rule
of Sect. 3.1 of the reference.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Eq. 2 cannot size either C_S
     - With the N low level at 0.40 V and \|Vt,p\| at 0.45 V at slow, the
       denominator of Eq. 2 is 1.08 − 0.68 − 0.45 = −0.05 V. For the P stage
       Eq. 2 gives C_S = 0.47 C_out, but the pull-up turns off when C_S
       reaches about 0.85 V, so only 0.47 × 0.23 = 0.11 V reaches the output
       against the 0.20 V limit.
     - high
     - The N stage is sized from C_S / C_out = (VDD − V_NL) / V_NL at the
       fast corner and the P stage from ΔV / (VDD − V_NL − \|Vt,p\|). Eq. 2
       is reported beside both as the reference's prediction, and the sizing
       code fails on a zero or negative denominator.
     - The C_S sizing study (``make study``, doc/cs_sizing.rst) at the four
       corners, with ``tests/test_cs_sizing.py``: a hand calculation where V_NL
       lies above the swing, and a zero and a negative denominator that must
       fail. Eq. 2 misses the measured swing by 23 % to 47 %. The bounded form
       gives the N swing within 5 % to 7 % but the N low level 31 % to 36 %
       low, because the clock and the tail add charge to C_S, and the P
       difference within 20 % only at the two slow corners (+19 % at 125 °C
       and +15 % at −40 °C, where the pull-up has not turned off when CLK
       falls; +29 % at typical and +46 % at fast, where C_S and Q meet above
       the turn-off point). The swing rows ``n_low_*`` and the nora
       rows ``p_diff_*`` hold the cells themselves.
   * - R2
     - The PMOS pre-discharge keeps a data history
     - The PMOS pre-discharge ends in subthreshold (0.43 to 0.47 V after
       1 ns at slow) and keeps falling about 0.1 V per decade of time. After
       100 equal cycles the output that held low starts up to 0.2 V below the
       other, so the first flip leaves 0.04 V or less against the 0.10 V that
       dr2cmos needs, and a one-cycle bench would still pass.
     - high
     - M5 and M6 are sg13_lv_nmos on CLK_B, the one deviation from Fig. 4 of
       the reference. The P low level is at most 0.05 V, and the first flip
       after 100 equal cycles must stay within 0.03 V of the difference with
       alternating data.
     - ``benches/history.sp`` and the row ``p_history_slow``: the first flip
       after 100 equal cycles of the extracted N-then-P pair differs from
       alternating data by −0.010 mV at slow and −40 °C and under 0.001 mV
       at 125 °C. A scratch copy of the schematic with the PMOS pre-discharge
       of the reference (not kept) gave −38 mV and −23 mV on the same bench.
       The P low level rows ``p_low_*`` on ``benches/nora.sp`` hold it within
       0.05 V of VSS (below 0.1 mV in every run).
   * - R3
     - The planted pre-discharge fault matched the fix
     - The fault tied M5 and M6 to CLK_B, which is the NMOS design itself.
       The patch would either not apply or give back a passing circuit, and
       a crash counts as no catch.
     - high
     - The fault ties the gates of M5 and M6 of kd_dyp_inv_1 to CLK instead
       of CLK_B, in schematic and layout, and the logic check must fail.
     - Planted fault ``p_predischarge_phase`` (``tests/faults/``), which the
       logic check catches.
   * - R4
     - The slow corner does not close at 500 MHz
     - In the lane the P-mux2 has three PMOS in series and does not move
       until the N-mux2 output falls below about 0.6 V. Scaling the probe's
       inverter difference of 0.2 to 0.33 V after 1 ns gives 0.11 to 0.18 V,
       under the 0.20 V limit.
     - high
     - 500 MHz is specified at typ. The slow-corner rate comes from the fmax
       bench on the lane with a provisional floor of 250 MHz, and the N low
       level is at most 0.30 V at slow.
     - ``benches/nora.sp`` at slow, both temperatures, with the N outputs at
       their maximum load: the P difference of the inverter pair is 0.461 V at
       −40 °C and 0.670 V at 125 °C at 250 MHz (rows ``p_diff_slow_cold`` and
       ``p_diff_slow_hot``). The
       multiplexer lane and the fmax bench are not built yet, milestone 0.3
       (``todo:bench:lane``, ``todo:bench:fmax``).
   * - R5
     - dr2cmos samples while the P outputs collapse
     - The latch takes the P outputs at the falling CLK edge, where the
       pre-discharge starts. Its window is about one inverter delay instead
       of half a period (1 ns at 500 MHz).
     - high
     - A spec row requires the P difference to stay at least 0.10 V for the
       dr2cmos decision time after CLK falls, at every corner. The P cell's
       local clock turns M2 off and the pre-discharge on at the same CLK_B
       edge, one inverter delay after CLK.
     - Lane bench at every corner. Not built yet, milestone 0.3
       (``todo:bench:lane``). kd_dyp_inv_1 follows the fix: M2 and the
       pre-discharge pair share the cell's CLK_B.
   * - R6
     - CMOS inputs can change during evaluation
     - At slow, sg13g2_dfrbp_1 switches its output 0.29 to 0.60 ns after the
       rising edge. Both branches of the N stage then discharge, both outputs
       end low, and the P stage resolves noise.
     - high
     - Every CMOS-driven input carries a setup check to the rising CLK edge
       and a hold check to the falling edge in Liberty. The first stage of
       the block and the macro is fed from latches that are transparent
       while CLK is low.
     - ``tests/cases/late_input.sp`` and ``tests/test_late_input.py``: an input
       that changes 0.3 ns into evaluation leaves both outputs of the
       extracted kd_dyn_inv_1 below 0.40 V (0.084 V and 0.320 V at typical).
       Signoff does not simulate the setup and hold of a precharged cell, so
       ``tests/test_characterize.py`` runs one setup and one hold entry of the
       typical Liberty at its value and 30 % short of it.
   * - R7
     - CI could not match the committed Liberty
     - CI characterised two corners on a coarser grid while three 5 by 5
       files are committed. Signoff compares each committed Liberty with the
       rebuilt one within 1%, so the check could never pass.
     - high
     - CI characterises every committed corner on the committed grid. Cost
       is cut per point (one run per arc and input slew sweeps the loads),
       never by dropping points.
     - Signoff's rebuilt check on ``lib/*.lib``, run in CI on the Liberty that
       CI has just characterised on the committed 5 by 5 grid.
   * - R8
     - CI time was underestimated
     - Three corners with PSP devices at 1 to 2 s per deck, macro
       characterisation, setup and hold bisection and signoff's own
       re-simulation come to an estimated 2 to 7 hours on two cores, against
       a limit of 60 minutes.
     - high
     - The macro's Liberty is an OpenSTA timing model and the STB macro is a
       study netlist. The first cell's characterisation is timed before more
       cells are added, and ``.ci/run`` prints the time of each step.
     - The CI log. ``.ci/run`` prints the time of each step, and the CI step
       times of the first landing are held to 60 minutes.
   * - R9
     - No release could be cut
     - One pending list holds every later item, so ``signoff run --release``
       cannot pass before the last milestone. Signoff also removes a row of
       its own kind that has nothing failing under it, so an unbuilt item
       could not be listed.
     - high
     - Unbuilt items are listed under the project's own key ``todo:ITEM``.
       Releases 0.1 to 0.3 are milestones in doc/releases.rst, and a release
       is cut once the list is empty.
     - The ``todo:`` rows in ``signoff/pending`` and the milestones in
       doc/releases.rst. CI prints the list, and ``signoff run`` shows no
       refused row.
   * - R10
     - The pin-access check would miss a pin off its track
     - OpenROAD types an access point on a narrow pin's centre line as
       on-grid wherever the pin lies. A macro pin moved by half a track still
       counts as accessible, so counting those types finds nothing.
     - high
     - The project's check tests the coordinates of each access point
       against the track grid itself (Metal2 x on 0.48 µm, Metal1 and Metal3
       y on 0.42 µm) and fails on a pin with fewer than two on-grid Metal1 or
       Metal2 points.
     - Pin-access check with on-track, half-track, narrow and wide pins of
       known result (``todo:check:pin_access``) and the planted fault
       ``macro_pin_off_track`` (``todo:fault:macro_pin_off_track``). Neither
       is built yet, milestone 0.3.
   * - R11
     - The macro's pins do not fit on two edges
     - 8 lanes of 9 pins plus 5 shared pins make 77 pins, against 46 to 72
       Metal2 slots on the top and bottom edges.
     - medium
     - Each lane's data inputs and output are Metal1 pins on the side edges,
       on the tracks of its own row (18 a lane). The select pairs and the
       clock are Metal2 pins on the top and bottom edges.
     - Pin-access check on the macro. Not built yet, milestone 0.3
       (``todo:check:pin_access``).
   * - R12
     - Eq. 4 is only part of the supply charge
     - In the P cell the local clock inverter, the clock pin and the edge
       overlaps carry more charge than the data path. A supply figure taken
       from Eq. 4 alone understates the charge drawn each cycle.
     - medium
     - The supply bench reports the data path, the local clock inverter and
       the overlap separately, and Eq. 4 gives only the data-path term.
     - Supply bench. Not built yet (``todo:bench:supply``).
   * - R13
     - The rule table misread the deck
     - The deck merges the technology table into the default table, so the
       default value wins where both hold a key, and a loader that let the
       technology value win draws to the wrong number. Cnt.a, V1.a and Vn.a
       are exact sizes, and the kit's own "No value" for LBE_h would stop a
       loader that demands a number everywhere.
     - medium
     - Rules load as the deck does, with the senses minimum, maximum and
       exact. Loading fails on a value on the wrong side of its sense, a
       name not in the kit, a used entry that is not a number, or a missing
       or garbled table.
     - ``tests/test_rules.py``, with each sense just past the kit value, the
       kit's own value, an unused non-number kit entry, a used one, a
       missing and a garbled table, and the kit name nokit.
   * - R14
     - The area comparison was unfair
     - A lane latches its output. Comparing it with sg13g2_mux4_1 alone
       leaves the latch out of the kit side only.
     - medium
     - The comparison study sets a lane and the macro against sg13g2_mux4_1
       followed by sg13g2_dlhq_1, all extracted.
     - Comparison study. Not built yet, milestone 0.3
       (``todo:study:comparison``).

Second review
-------------

A second reading of the architecture and the specification gave four more cases. Each was run with
the shortest simulation that shows it, and the table gives what that run printed.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 22

   * - ID
     - Finding
     - Failing case and run
     - Severity
     - Fix
     - Covered by
   * - S1
     - A static dr2cmos output makes the supply charge depend on the data
     - A full-swing output that holds its value draws charge only in a cycle where it rises.
       ``tests/cases/review/static_output_charge.sp`` (sg13g2_inv_1 driving 10 fF, typical)
       drew 15.9 fC in the cycle where the output rose and 0.0001 fC in the cycle where it held,
       so eight lanes swing by about 127 fC from cycle to cycle. No limit covered the spread.
     - high
     - kd_dr2cmos_1 gets paired outputs Y and Y_N that both reset during evaluation and carry
       matched loads, so exactly one rises every cycle. A limit on the supply-charge spread of a
       lane and of the macro, over all data transitions with loaded outputs.
     - Not built yet, milestone 0.2 (``todo:cell:kd_dr2cmos_1``, ``todo:spec:charge_spread``).
   * - S2
     - Static timing passes an input that changes during evaluation
     - ``tests/cases/review/hold_falling.tcl`` times a rising-edge sg13g2_dfrbp_1 driving A of
       kd_dyn_inv_1 at 500 MHz, with a probe Liberty whose setup_rising and hold_falling numbers
       are made up. The flop output changes 0.17 ns after the rising edge, inside evaluation, yet
       OpenSTA reports 1.77 ns of setup slack and 1.12 ns of hold slack, because it takes hold
       against the falling edge before the launch.
     - high
     - A hold check to the rising CLK edge on every CMOS-driven input, as long as the longest
       permitted high time. The case must then report a violation, and the same netlist with the
       macro is added.
     - Finding C6 below replaced the fix. The hold cases now read the characterised typical
       Liberty. The SDC of block and macro is not built yet (``todo:check:hold_after_launch``).
   * - S3
     - Routed load raises the N low level, and nothing limited that load
     - The N low level comes from charge sharing, so extra load moves the level as well as the
       delay. ``signoff sim signoff/keldyn.toml swing --at cextra=...`` on the first layout
       (C_S 2.48 µm²) gave a slow low level of 0.255 V with the stated load, 0.292 V with 2 fF more
       and 0.310 V with 3 fF more, past the 0.30 V limit with 15 µm of extra Metal2.
     - high
     - C_S grew to 3.82 µm² (the clock inverter moved beside the input pair and C_S fills the upper
       PMOS row), and every swing row now also runs with 6 fF of extra load on each output. With it
       the slow low level is 0.271 V, typical 0.294 V and fast 0.322 V. The Liberty will carry
       that load as max_capacitance, and the routed block will fail an N-to-P net that exceeds it.
     - Swing rows at ``cextra = 6e-15`` in ``signoff/keldyn.limits.toml``. Each corner's Liberty
       carries max_capacitance on Q and Q_N, the largest load at which the low level meets its
       limit, and ``tests/test_characterize.py`` runs the swing bench at slow at that load and just
       past it. The block part is not built yet (``todo:check:routed_load``).
   * - S4
     - The weakest P-stage condition, slow and cold, was never simulated
     - ``tests/cases/review/pstage_cold.sp`` runs the extracted kd_dyn_inv_1 into a schematic
       P stage sized for 0.25 V at slow and 125 °C. At slow the P difference is 0.38 V at 125 °C
       and 0.28 V at −40 °C. With the earlier, smaller C_S of the N cell it was 0.34 V and 0.23 V,
       and a P C_S sized for 0.20 V hot gave 0.12 V cold. The N stage itself is better cold
       (0.174 V against 0.186 V).
     - medium
     - The slow swing rows also run at −40 °C (built). The P-type C_S is sized at the worst corner,
       slow cold included, and the P benches (history, nora, fmax, lane and the P swing rows) run
       slow at both temperatures.
     - Slow swing rows at ``temp = [-40, 125]``. kd_dyp_inv_1's C_S was sized at slow and −40 °C with
       the extracted N inverter at its maximum load, and the nora rows ``p_diff_slow`` and the history
       row run slow at both temperatures: the P difference is 0.461 V at −40 °C against 0.670 V at
       125 °C. The fmax and lane benches are not built yet (``todo:bench:fmax``,
       ``todo:bench:lane``).

Review of the changes made with the first cells
-----------------------------------------------

Building kd_dyn_inv_1 and kd_dyn_buf_1 changed the interface budget: the N low level must also hold
with 6 fF of routed load beyond the stated one, the planned P-type input is sg13_lv_pmos of 2 µm in
two fingers, the slow rows also run at −40 °C, each corner has its rated clock, and C_S grew to
3.82 µm². A fresh reviewer, given only the requirements, the architecture and these changes, looked
for faults. Its runs used the extracted inverter and a schematic P stage, with decks that were not
kept in the project. Where a finding was acted on, the run that shows the fix is named here.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Unequal loads on Q and Q_N make the charge depend on the data
     - max_capacitance is checked pin by pin, so 0 fF extra on Q and 6 fF on Q_N both pass, and the
       charge per period then alternates between 9.6 and 20.2 fC at slow. Each fF of difference
       moves the charge by about 2 fC.
     - high
     - The routed check bounds the load difference of a pair and its coupling, and the supply bench
       gets an unequal-load case.
     - Not built yet (``todo:check:routed_load``, ``todo:bench:supply``).
   * - C2
     - The cell's own layout made the charge depend on the data
     - Q_N ran beside the CLK pin stripe (0.16 fF) and Q beside the CLK_B strip (0.14 fF), so the
       charge per period differed by 0.8 to 1.0 fC between the two data values with equal loads,
       and the held levels by 55 mV.
     - medium
     - The CLK pin moved to the right edge and the clock inverter turned round, so the quiet VSS
       strip lies beside Q and nothing beside Q_N. The couplings are now 0.03 fF and below, the
       spread 0.002 fC and the low levels of Q and Q_N within 0.6 mV. A spread row of ±0.1 fC was
       added, with a planted fault that turns the inverter back.
     - Rows ``n_charge_spread_inv`` and ``n_charge_spread_buf`` on ``benches/swing.sp`` at every
       corner, and the fault ``clock_beside_q`` (caught at 0.17 to 0.23 fC).
   * - C3
     - The held high level can fail under loads that pass max_capacitance
     - The output that does not evaluate dropped 23 to 34 mV under one real P stage, 50 to 74 mV
       under two P stages with 3.5 fF each, and 142 to 218 mV with 2 fF of its load as coupling to
       the other output, against the limit of VDD − 0.05 V that the held rows borrow from the
       precharged level. The stand-in load, a P gate tied to VDD, cannot show it.
     - medium
     - Load the held rows with the real P input, fan-out 2 and coupling once the P cell exists, then
       restate the held limit from what the P cells tolerate or limit the coupling in the routed
       check.
     - The held rows ``n_held_real_*`` on ``benches/nora.sp`` load the extracted N inverter with two
       extracted kd_dyp_inv_1. With no routed load Q sags to −0.0523 V at typical, −0.0574 V at fast
       and −0.0515 V at slow and −40 °C, past the limit, while Q_N stays within it. The miss stands in
       ``signoff/pending``; the limit was not restated. Routed Q-Q_N coupling is not in the bench
       (``todo:spec:n_held_coupling``, ``todo:check:routed_load``).
   * - C4
     - The P stage must be sized and tested at the N limit, not the unloaded N level
     - At slow cold the P difference fell from 0.29 V with an unloaded N driver to 0.22 V with 6 fF
       extra and 0.17 V with the N low level at its 0.30 V limit.
     - high
     - Size the P C_S at slow cold against an N low level of 0.30 V, and run the P benches with the
       N outputs at their maximum load.
     - Built. kd_dyp_inv_1 was sized at slow and −40 °C with the extracted N inverter at its maximum
       load, and the nora rows run every corner with the N outputs at the load where the N low level
       reaches its limit (at slow, per temperature). The P difference is at least 0.461 V.
   * - C5
     - No Liberty covers slow cold
     - At maximum load the P arc to a 0.2 V difference took 0.51 ns at 125 °C and 1.30 ns at −40 °C,
       while static timing at the slow corner reads only 125 °C tables.
     - high
     - The slow tables of the project's cells are the worse of 125 °C and −40 °C.
     - Built for the N cells: the characteriser runs the slow corner at both temperatures, and
       ``tests/test_characterize.py`` checks one slow entry against ngspice at both. Signoff
       simulates 125 °C only, so its slow delay and slew items stand in ``signoff/pending`` with a
       reason that starts with 'tool:'. The P cells' Liberty is not built yet.
   * - C6
     - A rated clock per corner breaks any fixed hold-to-rising value
     - A hold_rising of 1.0 ns passes an input that arrives 1.2 ns after the rising edge of a 4 ns
       clock, in the middle of evaluation, and 2.0 ns flags every correct input at 500 MHz.
     - high
     - Keep hold_falling in Liberty and move the check to the falling edge after the launch with
       ``set_multicycle_path -hold -1`` on the CMOS inputs of the project's cells, which follows the
       period. This replaces the hold-to-rising fix of S2.
     - ``tests/cases/review/hold_multicycle.tcl`` and its test, on the committed typical Liberty:
       with the line the flop case fails at −0.82 ns. The SDC of block and macro is not built yet
       (``todo:check:hold_after_launch``).
   * - C7
     - Slew thresholds of 30 % and 70 % clash with the 0.40 V limit
     - 30 % of VDD is 0.36 V at typical and 0.396 V at fast, below the 0.40 V that a cell may reach,
       and today's cells clear it by only 53 to 74 mV, in the settling tail, where the slew grows
       3.2 times for 1.6 times the load.
     - medium
     - Set the lower slew threshold of each corner's N Liberty inside the swing with room at the
       limit, and characterise P inputs with an N cell as the driver.
     - Built: the N Liberty measures slews between 45 % and 85 % of VDD, 0.14 V to 0.19 V above the
       limit of each corner. The P data arcs are taken with kd_dyn_inv_1 as the driver
       (doc/characterization.rst), and ``tests/test_cross_library.py`` holds OpenSTA to ngspice on
       an N-to-P path.
   * - C8
     - OpenSTA has no per-pin thresholds and rescales slews between libraries
     - OpenSTA ignores ``output_signal_level``, and where driver and load libraries differ it
       converts slews linearly, so a P-style library driving a 20 % to 80 % pin added 0.80 ns of
       delay. P outputs never reach 30 % of VDD.
     - high
     - P cells and dr2cmos go into a Liberty with thresholds inside the P swing, so that no P output
       net crosses libraries, or the N-P-dr2cmos chain is timed as one model.
     - Built for the P cells: ``lib/keldyn_p_CORNER.lib`` with slews between 2 % and 10 % of VDD.
       dr2cmos is not built yet (``todo:view:liberty``).
   * - C9
     - The flow would buffer an N-to-P net
     - repair_design buffers any net over max_capacitance or max_transition, which would put a kit
       buffer on a precharged net, and the routed check would only fail it afterwards.
     - medium
     - N-to-P nets are dont_touch in the flow, and each N cell is placed beside its P cell.
     - Not built yet (``todo:block``).
   * - C10
     - The slow margin at maximum load is small
     - The slow low level was 0.271 V at 6 fF extra, 29 mV from the limit, and the corner's cap
       setting does not change the wiring extraction, so 10 % more wiring capacitance is not seen.
     - low
     - The low rows also run at 7 fF extra, which stands for the maximum with about 10 % more
       wiring.
     - Low rows at ``cextra = 7e-15``: 0.284 V at slow, 0.337 V at fast.
   * - C11
     - "P-pair gate plus 8 fF" must be one number
     - A P input characterised below the stand-in gate would let more wiring through than the rows
       tested.
     - low
     - max_capacitance is one number per corner, and every P data input must be at or below the
       stand-in gate.
     - Not built yet (``todo:spec:max_capacitance``).
   * - C12
     - C_S returns charge to VDD in every evaluation
     - C_S returns 8.9 to 16.9 fC to VDD in evaluation against 22 to 38 fC drawn in precharge, so
       the supply current changes sign twice a cycle.
     - low
     - The supply bench reports this exchange on its own, beside the peak current on each edge.
     - Not built yet (``todo:bench:supply``).

Review of the characterisation
------------------------------

The first Liberty added definitions that the architecture left open: delay and slew thresholds,
the load and the pass rule of the setup and hold search, max_capacitance as the edge of the low
level, and the slow tables as the worse of 125 °C and −40 °C. A fresh reviewer, given only the
architecture, the characterisation page, the README's timing notes and the committed Liberty, looked
for faults with ngspice on the extracted cells and with OpenSTA. Its decks and scripts were not kept
in the project; where a finding was acted on, the run or test that shows the fix is named.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Setup and hold held only at the load of the search
     - The first Liberty searched with 6 fF on each output. At typical (CLK slew 0.07 ns, A slew
       0.3 ns) its setup of 12.9 ps let the held output sag 62.8 mV with 4.3 fF and 144.6 mV with
       1 fF; the setup needed was 72.3 ps and 245.8 ps. Lighter loads sag more.
     - high
     - The search runs with 1 fF, the lightest load of the tables, and the outputs carry
       min_capacitance of 1 fF. At 18 fF the sag is smaller and the low level is max_capacitance's
       concern.
     - ``tests/test_characterize.py`` runs one setup and one hold entry with 1 fF at its value and
       30 % short of it.
   * - D2
     - The README's multicycle hold flags a latch-fed input
     - ``set_multicycle_path -hold -1 -to`` the data pins moved the check of a latch that is
       transparent while CLK is low to the next falling edge: −1.83 ns of false hold slack, where
       the path is right (+0.17 ns).
     - high
     - Apply the multicycle with ``-rise_from [get_clocks clk]``, so that it moves only paths that
       the rising edge launches.
     - ``tests/cases/review/hold_multicycle.tcl`` (flop, −0.82 ns) and ``hold_latch.tcl`` (latch,
       +0.17 ns) with their tests.
   * - D3
     - OpenSTA skips max_capacitance on Q and Q_N under an ideal clock
     - 20 fF on Q at slow (limit 12.5 fF) is reported with no clock or a propagated clock, and not
       at all after a plain ``create_clock``, since the combinational CLK arcs carry the clock onto
       the outputs. Placement and ``repair_design`` run with ideal clocks.
     - high
     - Model evaluation and precharge as ``rising_edge`` and ``falling_edge`` arcs. A probe Liberty
       with such arcs passed signoff's liberty and arcs checks and restored the report, but
       ``report_power`` then gives the outputs no activity, so the change waits for D6.
     - Open (``todo:view:clock_edge_arcs``). Until then, check N outputs with a propagated clock;
       the routed block's own load check is planned (``todo:check:routed_load``).
   * - D4
     - max_capacitance leaves no room
     - At the fast limit the low level is 0.412 V at ff and 125 °C, and at the slow limit 4 of 30
       mismatch samples pass 0.30 V (0.3012 V at worst).
     - medium
     - Kept as the nominal edge, as the interface budget defines it. The mismatch case is a row of
       the specification, and its miss is listed.
     - ``n_low_slow_inv_q_mismatch_at_max_load`` in ``signoff/keldyn.limits.toml``, pending with its
       figure. Fast and hot is no corner of the kit's Liberty and is not run.
   * - D5
     - CLK has no minimum pulse width or period
     - At slow and the maximum load Q reaches 50 % 171 ps after CLK falls but VDD − 0.05 V only
       after 576 ps. At a 1.0 ns period the precharged level is VDD − 0.107 V, and OpenSTA reports
       nothing.
     - medium
     - min_pulse_width on CLK, high and low, from the levels, and min_period from the fmax bench.
     - Open (``todo:view:clock_pulse_width``).
   * - D6
     - report_power gives twice the power
     - At typical and 500 MHz with 4.33 fF per output OpenSTA reports 17.6 µW, ngspice 8.9 µW,
       because Q and Q_N both get the clock's activity while one of them switches in a cycle.
     - medium
     - Put the energy of a cycle, which does not depend on the data, on CLK with the edge arcs of D3.
     - Open (``todo:view:clock_edge_arcs``); the README names the swing bench's charge per period as
       the figure to budget with.
   * - D7
     - The worse-of-two slow tables are optimistic for hold
     - A minimum-delay check at slow reads the slower temperature: cell_fall at 0.3 ns and 18 fF is
       428 ps in the table and 357 ps at 125 °C.
     - medium
     - The slow library is for setup, and hold is timed with the fast library, as the README says.
     - Accepted; a library of slow −40 °C alone is not built.
   * - D8
     - A 3 by 3 constraint grid misses a bend in hold
     - Along a CLK slew of 0.3 ns hold went from 214.5 ps (A slew 0.07 ns) to −41.8 ps (0.3 ns). At
       0.15 ns the table interpolated 125.4 ps where 155.1 ps was needed.
     - medium
     - The data-slew axis has the five slews of the delay tables (3 by 5).
     - The committed Liberty; signoff does not simulate these checks.
   * - D9
     - CLK and data slews beyond the grid pass unnoticed
     - At a CLK slew of 0.6 ns cell_fall was 30 % high and rise_transition 12 % low, with no slew
       violation, since the inputs had no max_transition.
     - low
     - max_transition of 0.3 ns on CLK, A and A_N.
     - signoff's liberty check reads the pins; the committed Liberty.
   * - D10
     - The charge spread fails under mismatch
     - The review of the first cells drew 30 mismatch samples of the swing bench at typical (seed
       7243): kd_dyn_inv_1 reached +0.111 fC against ±0.1 fC. In signoff's own 30 samples
       kd_dyn_buf_1 passes the limit in 3 of 60 runs (0.116 fC at worst) and kd_dyn_inv_1 stays
       within it (0.083 fC).
     - medium
     - A mismatch row for each cell at typical. A study of the sources, not kept, put 80 % of the
       variance in the bench's P-type load gates (their length mismatch moves the capacitance of Q
       against Q_N), 15 % in the input pair and 1 % in the precharge pair; resizing M3 to M6 did
       not help, and a P input of 1 µm instead of 2 µm passed both rows.
     - ``n_charge_spread_inv_mismatch`` and ``n_charge_spread_buf_mismatch``; the buffer's miss is
       listed, and the P input width is a decision for kd_dyp_inv_1.

Review of the P-type stage
--------------------------

kd_dyp_inv_1 differs from the plan in three ways: its input pair is an sg13_lv_pmos of 1.2 µm in one
finger, smaller than the 2 µm stand-in that the N rows and the N max_capacitance were found with;
M1 and M2 are 0.8 µm, since a larger M2 gave less swing; and its C_S is an sg13_lv_nmos of
1.15 µm², sized at slow and −40 °C. A fresh reviewer, given the requirements, the architecture and
this change, ran the extracted cells in ngspice (decks not kept). The table gives what those runs
printed and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The P inverter's supply charge depended on the data
     - With equal loads the P inverter drew 0.07 to 0.23 fC more per period for A = 1 than for
       A = 0, against the ±0.1 fC the N cells are held to. The schematic gave 0.003 fC. The cause
       was the pre-discharge gate bar and the CLK_B pad and strap beside Q (0.123 fF to CLK_B
       against 0.003 fF on Q_N), which also made the P difference differ by 30 to 47 mV between
       the data values.
     - high
     - The bar now runs under both outputs alike and the CLK_B pad and strap sit two tracks beyond
       Q. The coupling is 0.060 fF against 0.012 fF, and the spread is 0.017 to 0.083 fC in the
       rows below.
     - Rows ``p_charge_spread_*`` on ``benches/nora.sp`` (the first P inverter on its own supply) at
       every corner and slow cold, and the planted fault ``p_clock_b_beside_q``.
   * - P2
     - No row bounds the P inverter's charge
     - A P inverter with M1's gate on CLK_B, so that C_S is never charged, passed the logic check
       (run on signoff's logic deck with the netlist swapped), the nora and history rows, and drew
       15.0 to 15.35 fC per period against 9.55 to 9.61 fC at slow and −40 °C. A C_S of 0.4 times
       passed the logic check too, and only ``p_diff_slow_cold`` caught it (0.190 V).
     - medium
     - A row for the charge per period with a maximum, and a planted fault that bypasses C_S.
     - Open (``todo:spec:p_charge``, ``todo:fault:p_cs_bypass``).
   * - P3
     - The N max_capacitance holds only if the P input is counted at its evaluating value
     - One P input takes 1.46 to 1.72 fF over the N fall with CLK high and 1.09 to 1.10 fF with CLK
       low. Counting the low value, or leaving the input out as static timing does while the P cell
       has no Liberty, gives an N low level of 0.3048 V to 0.3175 V at slow and 0.4035 V to
       0.4190 V at typical and fast.
     - medium
     - The P Liberty's input capacitance is the charge over the N swing with CLK high, at the worse
       temperature.
     - Built: the capacitance of A and A_N in ``lib/keldyn_p_CORNER.lib`` (1.54 to 1.79 fF, the
       slow figure at 125 °C), measured with the stated load on the P outputs.
   * - P4
     - The first nora rows loaded the N outputs past max_capacitance
     - Two real P inputs and the full extra load of lib/keldyn_loads.csv gave N low levels of
       0.4076 V at typical and 0.3236 V at slow and 125 °C, because that extra load was found with
       one stand-in gate and the slow rows used the −40 °C extra at 125 °C.
     - medium
     - The rows' extra load is that of lib/keldyn_loads.csv less the excess of two P inputs over
       the stand-in (0.64 to 0.86 fF, measured in the bench), per temperature at slow. The N low
       rows under the real load run with 6 fF, as the swing rows do.
     - Rows ``n_low_real`` and ``n_low_real_slow``, and the extra loads of the nora rows.
   * - P5
     - Unequal loads on a pair move the P inverter's charge too
     - 1 fF more on the P output Q adds 0.42 fC at typical and 0.50 fC at fast. No extra load on
       one N output against the maximum on the other moves the P inverter's spread to 1.6 fC.
     - medium
     - The routed check bounds the load difference of P output pairs as well (about 0.2 fF for
       ±0.1 fC), and the supply bench gets an unequal-load case for the P cell.
     - Open (``todo:check:routed_load``, ``todo:bench:supply``).
   * - P6
     - The sizing figure was a schematic one
     - The 0.53 V P difference at slow and −40 °C came from a schematic probe. The extracted cell
       gave 0.462 V with fan-out 1 and 0.432 V with fan-out 2 at the same point.
     - low
     - doc/p_stage.rst gives the extracted figures of the nora rows (0.461 V after the fix of P1).
     - Rows ``p_diff_*``.

The reviewer also ran, without a failure: a 300 ps CLK slew (0.422 V at slow cold), clock skew of
−100 to +200 ps between the stages, 2 fF of coupling between the N outputs (0.446 V), a held N input
sagged on purpose by up to 0.3 V, an N fall delayed 1.5 ns into a 2 ns evaluation (0.248 V), a
100 ns evaluation at slow and 125 °C, the falling-edge overlap (the P difference stays above 0.10 V
for 77 to 176 ps after CLK falls), the history of 100 equal cycles in both senses, and signoff's
drc, lvs, lef, abutment, original and logic checks.

Review of the multiplexers
--------------------------

The two multiplexers depart from the textbook DyCML multiplexer: each output reaches the tail
through two series paths of a select and a data device, and the four inner nodes are precharged
(N) or pre-discharged (P) every cycle, so that every evaluation moves one output and two inner
nodes (doc/multiplexers.rst). The slow corner is rated at 500 MHz from the lane's fmax. A fresh
reviewer, given the requirements, the architecture, the schematics, the benches and the rows, ran
schematic cases in ngspice (decks not kept in the project). The table gives what those runs
printed, what was done, and the extracted figures of ``signoff run signoff/keldyn.toml --only spec``
after the change.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The P multiplexer's charge follows the select value when its two N drivers carry different
       loads
     - Two N multiplexers driving the P multiplexer, 6 fF more on the B pair, slow and −40 °C:
       every S = 0 cycle drew 18.70 fC and every S = 1 cycle 17.64 fC, a spread of 1.07 fC, while
       the P difference (0.73 V) passed. With equal loads the spread was 0.001 fC. At slow the
       P stage ends evaluation at its pull-up's turn-off, so its charge follows the low level of
       the selected driver, and the two drivers of a lane sit at different distances.
     - high
     - ``benches/pmux.sp`` loads each data pair on its own (askew, bskew), and rows with 6 fF more
       on one pair in either order run at every corner and slow cold. After extraction they miss:
       2.34 fC at slow and −40 °C, 0.67 fC at slow and 125 °C, 0.034 to 0.045 fC at typical and
       fast. Not fixed: it needs a P multiplexer that ends evaluation on equal levels, or N-to-P
       nets matched in load.
     - Rows ``p_mux_charge_spread_skew_*``, open (``keldyn:spec:p_mux_charge_spread_skew_*``,
       ``todo:check:routed_load``).
   * - M2
     - A late data edge breaks the N multiplexer's charge while its output stays correct
     - Data edges 70 ps or less before CLK rises at slow and −40 °C with 6 fF: spread 0.130 fC at
       70 ps, 0.807 fC at 10 ps, with every cycle correct and every level within its limit. A
       late B edge adds 0.40 fC whether B is selected or not, since the data devices sit next to
       the tail and a third inner node discharges. A late select edge alone gave 0.010 fC.
     - medium
     - The data inputs' setup in Liberty must cover the charge, not only the output, and the mux
       bench needs a run with the data edges at that setup.
     - Open (``todo:spec:n_mux_setup_charge``).
   * - M3
     - The slow corner had no fmax row and kept the provisional clock
     - The rows judged fmax at typical and fast only, and slow kept 250 MHz. A search in which no
       trial passed printed 200 MHz, a rate it never simulated.
     - medium
     - ``fmax_slow`` at 125 °C and −40 °C, the slow corner rated at 500 MHz from 669 MHz at
       −40 °C, and fmax printed as 0 when no trial passes.
     - Rows ``fmax_*``; ``tests/test_lane_bench.py``.
   * - M4
     - The N multiplexer's high, held, correct and spread rows had no slow cold run
     - Coverage only: they passed at slow and −40 °C (spread 0.002 to 0.003 fC, held +0.016 V in
       the schematic).
     - low
     - Rows at slow and −40 °C.
     - Rows ``n_mux_*_slow_cold``.
   * - M5
     - The lane lost its rating at max_capacitance
     - Slow, −40 °C: P difference 0.160 V, fmax 457.8 MHz.
     - high
     - max_capacitance also keeps the lane at 636.7 MHz, less a mismatch margin.
     - Rows ``*_max_load_*``; ``tests/test_lane_limit.py``.
   * - M6
     - Spread and power claims held only under narrow conditions
     - Latch-driven pairs, 0.3 ns input edges and mismatch each exceeded 0.1 fC; the power budget
       left out the CLK pin.
     - low
     - The documents state both.
     - Reading.

The reviewer also ran, without a failure: the S1 select of the P multiplexer moving right after CLK
falls (the decision window went from 130 ps to 114 ps at typical, the end-of-evaluation difference
did not change), a late P select (0.012 fC at typical, 0.026 fC at slow cold), 100 equal cycles
and a flip (0.8695 V against the alternating 0.8695 V at slow cold), one P multiplexer input
against the stand-in gate as the N load (0.288 to 0.299 V against 0.294 V), a 50 MHz scan of the
lane against the bisection, and a check that the 140-cycle sequence holds all 64 ordered (S, A, B)
pairs.

Third review of the plan
------------------------

After the multiplexers the architecture changed in eight places: slow and −40 °C became a corner of
its own (slow_1p08V_m40C), characterisation got a time budget, max_capacitance got a margin for
mismatch, the stated load of an N output became the real P input, the N outputs were to get a
keeper, the P stages were to end on shared charge, and the block got the pin-access sweep and the
routed-load check. The third review read the requirements, the whole architecture and this change,
and ran short schematic probes in ngspice (decks not kept in the project). The table gives what
that reading and those probes found. Each fix is now in the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A keeper fixes the reading, not the sag
     - The held rows read the output 10 ps before CLK falls. In the review's schematic probe at slow
       and −40 °C with 2 fF of coupling between Q and Q_N, a 0.15 µm cross-coupled keeper brought
       that reading from −293 mV to 0 mV, while the lowest level over evaluation, which the P input
       sees, stayed at −246 mV. The keeper also raised the N low level from 0.180 V to 0.195 V and
       turned a late CMOS input into a clean wrong value instead of the double discharge.
     - high
     - Held levels are judged at their lowest over evaluation, and the limit of VDD − 0.05 V stands.
       No keeper is added. The remedy is sought in the cell's layout and in the routed-load check,
       which bounds the coupling between Q and Q_N.
     - The held rows judged at their lowest over evaluation at every corner. Not built yet. They
       come with the issue "The held N output, and a datasheet for every 0.1 cell", and
       ``signoff/pending`` holds ``todo:spec:n_held_coupling`` for them.
   * - T2
     - The new corner has no kit Liberty
     - sg13g2_stdcell has no slow Liberty at −40 °C, so the latches and clock buffers of the block
       cannot be timed at slow_1p08V_m40C.
     - high
     - Those kit cells are simulated once at both temperatures, and their slow tables are derated by
       that ratio at −40 °C. The ratio is committed as a study, and the timing report states the
       derate.
     - ``make kit_cold_derate`` simulates the block's kit cells (the latch, the buffers of the
       clock tree and the delay cell) from the kit's netlists at ss and 1.08 V at 125 °C and
       −40 °C, and writes ``lib/kit_cold_derate.csv``: late derates of 1.124 (sg13g2_dllr_1) to
       1.194 (sg13g2_buf_16), early ones of 0.968 to 0.980, and 0.792 to 0.883 for
       sg13g2_dlygate4sd3_1, which is faster cold. At 125 °C its delays lie within 0.874 to 0.978
       of the kit's slow Liberty at each cell's heavier load. ``make block_timing`` applies them
       with set_timing_derate at slow_1p08V_m40C and names them in its report; slews are not
       derated. Tests: ``tests/test_kit_cold_derate.py``, ``tests/test_block_timing.py``.
   * - T3
     - The characterisation budget could not hold
     - The characterisation before the change ran 1912 runs for the five cells, 478 at each of the
       three corners and at slow and −40 °C, and took about 114 CPU minutes, 57 minutes on two
       cores, according to the review. Adding 30 mismatch samples for each N load limit would cost
       about 350 more runs.
     - high
     - One budget for all committed row cells, about three minutes a cell at four corners. All grid
       points of a setup or hold table are searched in one ngspice run, each bracket started from
       its neighbouring points. The P driver's load is found once per driven pin and edge and
       shared by the side states. Longest time steps of 25 ps (N arcs) and 40 ps (P arcs) are left
       to the error control, with a charge tolerance of 1e-16 C. The mismatch margin of
       max_capacitance is a derate from one committed study.
     - ``make liberty`` timed on two pinned cores (``taskset -c 0,1``), with runs and CPU seconds
       per cell and corner on the Characterisation page, section "Run count and time":
       14 minutes 38 seconds for the five cells at four corners, 544 runs and 1737 seconds of
       ngspice processor time, within the 15 minutes of the budget; the same runs took 16 minutes
       34 seconds earlier on the same day, so the margin is thinner than the machine's spread.
   * - T4
     - The platform's tracks leave some pins with no Metal2 track
     - The 0.16 µm pins contain no 0.42 µm Metal2 track at some of the seven site offsets. In the
       LEF of kd_dyn_inv_1 at offset 0 these are A_N (x 0.88 to 1.04 µm) and CLK (x 4.72 to
       4.88 µm). The sweep also left out the y phase of the rows, and the macro.
     - high
     - A pin passes on Metal1 or Metal2. The sweep covers every site offset and row within one
       period of the platform's track grid, in both flips, and the macro gets the same sweep in 0.3.
     - ``make pin_access`` (doc/block.rst, "Pin access"): on ``block/tracks.tcl`` every pin of the
       five cells has two on-grid points or more in the routed block and alone in R0, MX, MY and
       R180. On the platform's make_tracks.tcl, over the 112 placements of one period, twelve input
       pins have one point on a Metal1 track and none on a Metal2 track at 16 to 48 placements
       each (328 of 3,696), listed as ``pin_access:platform/*`` rows; the kit's inputs miss at 440
       of 3,360. ``tests/test_pin_access.py`` (two points pass, one fails, one DBU off the grid,
       worst placement in both orders, missing and garbled reports) and the planted fault
       ``pin_off_track``. The macro's sweep comes with the macro.
   * - T5
     - The routed-load check had no tolerance
     - ±0.1 fC of spread allows about 0.26 fF between the two N drivers of a P multiplexer (from
       the skew rows, 2.34 fC for 6 fF at slow and −40 °C) and near 0.1 fF between Q and Q_N (about
       0.9 fC per fF in the sensitivity run of the mismatch study, not kept), which no general router
       matches. A max_capacitance counted as routed load also left the second P input out.
     - medium
     - Each tolerance is derived from the spread limit and a named sensitivity run, and
       max_capacitance is the whole load. The macro matches its nets by generated, mirrored wiring,
       and the block's misses are listed figures.
     - ``make load_sensitivity`` re-measured the sensitivities (``lib/keldyn_load_sensitivity.csv``):
       0.67 to 0.99 fC per fF between Q and Q_N of the N cells, so tolerances of 0.101 to 0.149 fF,
       and 0.39 fC per fF between the P multiplexer's drivers at slow and −40 °C (0.27 fC for
       1 fF), so 0.258 fF there. ``make routed_load`` judges the block's N-to-P nets against them
       and against max_capacitance as the whole load, with ``tests/test_routed_load.py`` just past
       and within each limit in both orders. Three of the four N cells of the block miss the Q and
       Q_N match (0.330 to 0.455 fF) and the P multiplexer's drivers miss at slow and −40 °C
       (0.514 fF); they are listed in ``signoff/pending``. The load difference of P output pairs
       (P5) is not judged yet.

With the new corner the rows of ``signoff/keldyn.limits.toml`` were restated. The rows that ran at
slow_1p08V_125C with ``temp = -40`` now run on slow_1p08V_m40C under the same names:
``p_diff_slow_cold``, ``p_low_slow_cold``, ``p_correct_slow_cold``, ``n_held_real_q_slow_cold``,
``n_held_real_qn_slow_cold``, ``p_charge_spread_slow_cold``, ``p_mux_diff_slow_cold``,
``p_mux_low_slow_cold``, ``p_mux_correct_slow_cold`` and ``p_mux_charge_spread_slow_cold``. The
rows that ran at both temperatures now list both slow corners under the same names:
``n_low_slow_inv_q``, ``n_low_slow_inv_qn``, ``n_low_slow_buf_q``, ``n_low_slow_buf_qn``,
``n_low_real_slow``, ``p_history_slow``, ``n_mux_low_slow``, ``lane_n_low_slow`` and ``fmax_slow``.
The rows that only repeated at −40 °C a row that runs at every corner were removed, because that
row now covers slow_1p08V_m40C. ``n_mux_high``, ``n_mux_held``, ``n_mux_correct``,
``n_mux_charge_spread``, ``p_mux_charge_spread_skew_a``, ``p_mux_charge_spread_skew_b``,
``lane_correct``, ``lane_p_diff``, ``lane_p_low`` and ``lane_n_high`` replace the rows of the same
name with ``_slow_cold`` appended.

Faults found while characterising the multiplexers
--------------------------------------------------

Building the Liberty of both multiplexers at the four corners within the time budget of the third
review (T3) turned up four faults of the characteriser and its stimulus. Each was found by running
the searches on the extracted cells and reading their waveforms.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The setup search of S on kd_dyp_mux2_1 found no working offset
     - The search drove the fallen side pairs of the P multiplexer to 0.40 V at every corner, while
       the interface budget holds an N output at 0.30 V at slow. At slow and −40 °C the data device
       then has about 0.56 V of gate drive and cuts off, and the output that evaluates reaches only
       0.16 V by the falling CLK edge against the 0.25 V of its levels, even with S settled 500 ps
       early (0.715 V with the pins at 0.30 V). No offset could work, and the run stopped.
     - high
     - Every fallen N level that the characteriser drives, in the setup and hold, arc, capacitance
       and load-limit runs, is the corner's N low limit (``nlow``: 0.30 V at both slow corners,
       0.40 V at typical and fast), and the P cells' ``levels`` in ``signoff/keldyn.toml`` name
       ``nlow`` in the same way. A search with no working offset stops with the cell, pin, check
       and corner named and writes no Liberty.
     - ``tests/test_characterize.py``: an inverter without its evaluate switch, whose search must
       stop naming kd_dyn_inv_1, pin A and typ_1p20V_25C; the levels test; the S tables of
       kd_dyp_mux2_1 in each corner's P Liberty.
   * - K2
     - CLK stayed high longer than half the period in the setup and hold trials
     - The trial placed the falling CLK edge half a period after the end of the rising one, so CLK
       was high for half the period plus the CLK edge between its 50 % points (1.75 ns with the
       750 ps edge instead of 1 ns). The slowest CLK edge's points were optimistic.
     - medium
     - CLK is high for half the rated period between its 50 % points.
     - ``tests/cases/characterize/data_check.sp``, which takes the same timing, at one setup and
       one hold entry (correct at the value, wrong 30 % short of it).
   * - K3
     - A late edge moves the supply charge with the outputs correct
     - The charge that an input edge couples into the cell through its devices' gates flows back to
       VDD while the precharge devices are on, but to C_S and VSS once evaluation has begun. At
       typical, S of kd_dyn_mux2_1 moving 0 to 25 ps before the slowest CLK edge lowered the charge
       of a whole trial by 0.38 fC while both outputs evaluated correctly, and it was within 0.05 fC
       again for S edges from about −110 to −190 ps, so the charge limit gives a band of failing
       offsets above working ones (design review M2 found the data edges' part of it). A first
       version judged the charge of the whole trial within 0.05 fC; with each pair at the setups it
       gave, the nmux bench spread 0.43 to 0.52 fC, because a late edge moves charge across the
       rising CLK edge, from one period into the next, and keeps the sum.
     - high
     - A setup trial also requires the charge from the rising CLK edge on within 0.025 fC of an
       early edge's (a quarter of the spread limit), and each setup must also work 100 ps above the
       edge found. The nmux bench runs with each pair's edge at its setup from the Liberty.
     - ``tests/test_characterize.py`` (the charge verdict just inside and past 0.025 fC in both
       senses), and the rows ``n_mux_charge_spread_setup_*`` and ``n_mux_correct_setup_*`` at every
       corner. An island of failing offsets more than 100 ps above the edge found is not searched
       for, and only the side state that gives the pair control of the outputs is searched.
   * - K4
     - The P data arcs at slow and −40 °C had no measurable point at the slowest edges
     - The slowest P input edges came from an N inverter loaded past its max_capacitance, whose
       output ended at 0.37 V, above the 0.30 V limit. From such an input kd_dyp_mux2_1 did not
       reach 2 % of VDD within the 2 ns evaluation at 0.3 ns of input slew.
     - high
     - The driver's extra load is capped where its output is still at ``nlow`` half the rated
       period after its CLK edge, and a slower edge comes from a wire resistance between it and the
       P pins. The first evaluation of a P data run lasts 3 ns at the slow corners. kd_dyp_mux2_1
       then takes 1.46 to 1.71 ns from an input of 0.3 ns slew at slow and −40 °C, past the rated
       half period, which the Liberty shows.
     - ``tests/test_characterize.py`` (driver loads read, just past the slew tolerance in both
       senses, a missing and a garbled result), and every P table at every corner.
   * - K5
     - A P cell's CLK rising arc depends on the cycle before
     - The node between M2 and the input pair of a P stage floats in precharge and keeps the charge
       of the evaluation before it. At typical, 75 ps CLK edge and 1 fF, kd_dyp_inv_1's CLK rising
       arc with A_N low took 69.0 ps after an evaluation and 80.7 ps from the DC point of
       precharge, and a slew at 375 ps CLK edge 19.8 ps against 25.5 ps. The tables took it after
       an evaluation, and signoff's arcs check, which starts from DC and from its own sequences,
       judged them up to 40 % apart.
     - high
     - The P clock runs start from the DC point of precharge, which gave the slower figure in both
       cases compared. The history itself is a property of the P stage, left to the change of the P
       stages (issue "P stages that end on shared charge, and the supply charge under mismatch").
     - signoff's arcs check of the P cells' CLK arcs, and the pending row that lists what it still
       finds.

Faults found while routing the block
------------------------------------

Placing and routing the block of ``block/`` with OpenROAD-flow-scripts (``make block``) and
simulating its N-then-P paths with its own parasitics (``benches/block.sp``) turned up five faults of
the cells' abstracts and of the block. Each was found in a run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A pin's own strap blocked pin access
     - In the review's probe, detailed routing stopped with ``[ERROR DRT-0073] No access point for
       u_nmux0/S (kd_dyn_mux2_1)``: the LEF wrote the Metal2 strap of S as an obstruction, which left
       a window of 0.19 µm on Metal2 between it and the CLK strap, too short for a Via1 with its
       pads; CLK's stub sat under its own strap in the same way.
     - high
     - The LEF writer puts every Metal1 and Metal2 shape of a signal net, joined through Via1, into
       its PIN; only other nets' metal is an obstruction. The supply pins keep their labelled Metal1.
     - ``tests/test_lef.py``: S, S_N and CLK of kd_dyn_mux2_1 have a via landing in the committed
       LEF and none in the LEF before the change; a strap joined through Via1 becomes pin. The
       ``routed`` check (detailed route with no violation, DRC and LVS clean).
   * - B2
     - The power grid's via stacks short the cells' Metal2
     - With the lane under the TopMetal1 strap of the platform's ``pdn.tcl`` at x = 70.46 µm, the
       stack that joins the strap to the Metal1 rail put a Metal2 pad of 1.84 by 0.29 µm on the VDD
       rail across the S and S_N straps of both N multiplexers: signoff's LVS of the routed block
       found 198 nets against 201, the select nets joined to VDD. pdngen does not look at standard
       cells, and every keldyn cell has Metal2 that crosses a rail (the tap strips under the rails
       leave no lower layer to cross on); the kit's cells have no Metal2.
     - high
     - The block places the keldyn cells between the TopMetal1 straps (``block/place.tcl``), and
       doc/block.rst tells users to keep every keldyn cell out from under a strap's via stack.
     - The ``routed`` check's LVS of the block. No check of the project's own finds a keldyn cell
       under a via stack before LVS does.
   * - B3
     - Q and Q_N routed side by side
     - In the first route np_inv_q and np_inv_q_n ran on neighbouring tracks with 0.341 fF between
       them, and the held N output at the P input sagged 127 mV at slow and −40 °C, 131 mV at slow
       and 125 °C, 156 mV at typical and 181 mV at fast (``block_n_held``, the inverter pair).
     - high
     - A non-default rule with three times the minimum spacing on Metal2 to Metal5 for every N-to-P
       net (``block/place.tcl``); the SPEF then holds no coupling between any Q and its Q_N.
     - ``benches/block.sp`` (``block_n_held``: −39 to −56 mV, a listed miss at fast as
       ``n_held_real_q_*`` is) and the routed-load check, which reports each pair's coupling.
   * - B4
     - The P outputs were routed to far pins
     - With the output pins where the pin placer put them, buf_q and buf_q_n carried 11.3 and
       11.7 fF of wire beside the port's load, and the P difference of the buffer path fell to
       0.194 V at slow and −40 °C, under the 0.20 V of the interface budget. With the pins moved to
       the right edge but 5 fF on each port, OpenSTA still found 9.0 to 11.5 fF on the P outputs
       against the P Liberty's 8 fF.
     - medium
     - The output pins sit on the right edge level with the rows of their P cells
       (``block/io.tcl``), the NORA pairs end where the lane ends, and each port carries 3 fF, the
       gate of the lane bench's latch input without its stand-in wire. The P outputs then carry 2.5
       to 4.9 fF of wire.
     - ``block_p_diff`` (0.384 V at slow and −40 °C) and ``make block_timing`` (no max_capacitance
       violation; max_transition at the P Liberty's 0.06 ns is still passed, a listed miss).
   * - B5
     - Hold repair slowed the keldyn inputs
     - The flow repairs hold at the typical corner alone, which left the input ports' paths into
       the latches at −0.088 ns at slow and 125 °C and −0.158 ns at slow and −40 °C. A hold margin
       of 0.2 ns mended them but also put sg13g2_dlygate4sd3_1 cells, 0.5 ns each at slow, between
       the latches and the keldyn inputs, and setup inside the block fell to −0.34 ns at slow and
       −40 °C.
     - medium
     - The margin stays and the latches' output nets are dont_touch, so that delay cells go only on
       the input ports' paths. The latch-fed hold of kd_dyn_buf_1 is then a race of the clock tree:
       −0.057 ns at slow and −40 °C and −0.020 ns at fast, listed in ``signoff/pending``.
     - ``make block_timing`` at four corners (setup inside the block +0.097 ns or more).

The plan's third review left T2, T4 and T5 to this block. T2 is covered by ``make kit_cold_derate``
(``lib/kit_cold_derate.csv``) and the derate that ``make block_timing`` names in its report, T5 by
the routed-load check with tolerances from ``make load_sensitivity``; their rows above name the runs.

Review of the routed block
--------------------------

A fresh reviewer, given the requirements, the plan and the change that added the block and its
checks, hunted for faults in it with the routed results of the block as it then was (the clock
tree repaired by the flow, the output delays referred to the ideal clock). Its cases are in
``tests/cases/review/`` under names that start with ``block_``; they read that first route, so
they are records of the findings, not tests that CI runs.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B6
     - The flow buffered the keldyn cells' clock nets
     - The timing repair that follows clock tree synthesis chased the port setup of lane_q, which
       is OpenSTA's edge moved to the kit's thresholds (C8), and put sg13g2_buf_1 and sg13g2_buf_8
       cells on the clock nets of u_nbuf, u_pinv1, u_ninv and u_pinv0: the keldyn CLK arcs are
       combinational, so their clock pins are not clock sinks to the repair. u_nbuf's clock then
       came after u_lat8's and after the P cell it drives, and its latch-fed hold failed
       (−0.057 ns at slow and −40 °C, −0.020 ns at fast). With the four CLK pins on the clock
       tree's leaf nets (``block_clock_rebuffer.tcl``) the hold was +0.280 and +0.101 ns.
     - high
     - ``SKIP_CTS_REPAIR_TIMING = 1`` and every clock net dont_touch before global routing
       (``block/clock.tcl``), whose repair then puts hold cells on the input ports' paths only.
       Clock-edge arcs (``todo:view:clock_edge_arcs``) would make the CLK pins clock sinks.
     - ``make block_timing``: hold inside the block +0.093 ns or more at every corner, the
       latch-fed hold at the falling edge that opens the latch.
   * - B7
     - The output delay hid the race with the P pre-discharge
     - One ``set_output_delay 0.2`` on the ideal clock also set a hold requirement of −0.2 ns,
       while the launch carried 0.4 to 0.5 ns of clock tree. A receiver needing 0 ns of hold on the
       P cell's own clock arrival (``block_output_hold.tcl``) failed at all six ports, −0.089 to
       −0.127 ns at typical and fast at the ports, and the P pin kept +0.084 ns at fast.
     - medium
     - Each output's delay is referred to its P cell's CLK pin, ``-max 0.2`` for setup and
       ``-min 0.0`` for hold, and the check judges outputs at the P pins; the decision time of
       kd_dr2cmos_1 replaces the 0 ns once that cell is built (``todo:spec:decision_window``).
     - ``make block_timing``: output hold at the P pins +0.038 ns or more at every corner; output
       setup at the P pins, with the lane's Q_N at slow and −40 °C a listed miss (−0.023 ns).
   * - B8
     - The block bench's ideal clock hides the skew between an N cell and its P cell
     - ``block_clock_skew.tcl`` found u_nbuf clocked 0.061 to 0.177 ns after u_pinv1, the P cell it
       drives, on the first clock tree; ``block_clock_skew.sp``, the block bench with each cell
       clocked at its routed arrival at slow and −40 °C, lowered the buffer path's P difference
       from 0.632 to 0.540 V. Every row still passed.
     - low
     - Not changed: the clock tree is now as clock tree synthesis built it (B6), and the bench
       keeps the ideal clock, which doc/block.rst states.
     - ``benches/block.sp`` on an ideal clock; the skew itself is not judged by any row.
   * - B9
     - The held N level was read at the end of evaluation only
     - Plan finding T1 judges the held level at its lowest over evaluation; ``block_held_min.sp``
       read both on the first route and found them within 0.1 mV (−47.44 against −47.54 mV at
       typical), so no verdict changed, but a remedy such as the rejected keeper would pass unseen.
     - low
     - ``benches/block.sp`` reads the held output at its lowest from the rising CLK edge to 10 ps
       before the falling one.
     - ``block_n_held`` at every corner (−0.0504 V at typical and −0.0597 V at fast, listed).
   * - B10
     - Two comments of the change were out of date
     - ``block/place.tcl`` gave the latch-fed hold as 0.08 ns or more at fast, and the block
       bench's comment in ``signoff/keldyn.limits.toml`` spoke of 5 fF on the ports.
     - low
     - Both restated.
     - Reading.

The reviewer also found sound: the figures of doc/block.rst at the time, which it reproduced; the
bench's stimulus and the sense it expects on each path; the power-grid rule (the VDD via stacks
overlap u_nmux0's Metal2 wherever its left edge is between x = 66.24 and 72.0 µm; the VSS straps
overlap nothing today, because no keldyn Metal2 crosses a VSS rail, which the rule then relies on);
the tracks and rows; the Liberty lists; the hold multicycle; and the derate's mechanics. It did not
run the pin-access check against planted cases, probe ``keldyn/lef.py``, ``keldyn/spef.py`` or
``keldyn/checks/pending.py`` with garbled input, or rerun the load sensitivity, and noted that each
routed-load tolerance ignores the spread already present with equal loads (0.022 fC for the P
multiplexer at slow and −40 °C).
