The routed block
================

``block/`` holds a small block that places and routes every row cell of keldyn beside
sg13g2_stdcell with OpenROAD-flow-scripts, and ``make block`` runs it into ``build/block/``. It is
the library's proof that the cells sit on their double-height site, take the platform's power grid,
route, and pass the kit's DRC and LVS in a real block (signoff's ``routed`` check), and it is the
template for a user's own design.

The block
---------

``block/kd_block.v`` is a structural netlist in the two shapes that the library is built for:

* the lane of the multiplexer macro, two kd_dyn_mux2_1 into one kd_dyp_mux2_1;
* two NORA pairs, kd_dyn_inv_1 into one kd_dyp_inv_1 and kd_dyn_buf_1 into another.

Nine kit latches (sg13g2_dllr_1, transparent while CLK is low) drive every CMOS input with their Q
and Q_N as the input pair, and the six P outputs leave on ports. The flow adds the clock tree (kit
buffers), hold cells on the input ports' paths, and fill.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``block/kd_block.v``
     - the netlist; the N-to-P nets are named ``np_*``
   * - ``block/config.mk``
     - the design's settings for OpenROAD-flow-scripts
   * - ``block/kd_block.sdc``
     - 500 MHz at every corner, the P outputs captured at the falling edge, the hold multicycle on
       the keldyn cells' CMOS inputs
   * - ``block/tracks.tcl``
     - routing tracks on the technology LEF's pitches (``MAKE_TRACKS``)
   * - ``block/place.tcl``
     - places the keldyn cells, keeps kit cells off the N-to-P nets and spaces them apart
       (``POST_FLOORPLAN_TCL``)
   * - ``block/io.tcl``
     - puts the output pins beside the P cells (``IO_CONSTRAINTS``)
   * - ``block/clock.tcl``
     - keeps the clock tree as built (``PRE_GLOBAL_ROUTE_TCL``)
   * - ``block/timing.tcl``
     - the OpenSTA script of ``make block_timing``
   * - ``block/timing_setup.tcl``
     - reads the routed block, its parasitics and the SDC, and applies the cold derate, for
       ``block/timing.tcl`` and the review's STA cases

Using keldyn in an OpenROAD-flow-scripts design
-----------------------------------------------

Build the library's layouts first (``make views`` in this project writes ``build/gds/``). Then, in
the design's config.mk, with ``KELDYN`` the path of this project:

.. code-block:: make

   export ADDITIONAL_SITES = kd_dh
   export ADDITIONAL_LEFS = $(KELDYN)/lef/kd_dh_site.lef $(wildcard $(KELDYN)/lef/kd_dy*.lef)
   export ADDITIONAL_LIBS = $(KELDYN)/lib/keldyn_typ_1p20V_25C.lib $(KELDYN)/lib/keldyn_p_typ_1p20V_25C.lib
   export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
   export ADDITIONAL_SLOW_LIBS = $(KELDYN)/lib/keldyn_slow_1p08V_125C.lib $(KELDYN)/lib/keldyn_p_slow_1p08V_125C.lib
   export ADDITIONAL_FAST_LIBS = $(KELDYN)/lib/keldyn_fast_1p32V_m40C.lib $(KELDYN)/lib/keldyn_p_fast_1p32V_m40C.lib
   export ADDITIONAL_GDS = $(wildcard $(KELDYN)/build/gds/kd_dy*.gds)
   export MAKE_TRACKS = $(KELDYN)/block/tracks.tcl

``ADDITIONAL_SITES`` makes the rows of the double-height site beside the kit's CoreSite rows; they
start on the core's origin, every other one flipped, and every keldyn cell has VSS on both outer
rails and VDD in the middle, so it sits in either. The ihp-sg13g2 platform builds its Liberty list
from ``ADDITIONAL_TYP_LIBS`` and the slow and fast lists, not from ``ADDITIONAL_LIBS``, as its
config.mk reads; join them as above (the flow was not run without that line). Read the N and the P
Liberty of every corner.

``MAKE_TRACKS`` lays Metal1, Metal3 and Metal5 every 0.42 µm in y and Metal2 and Metal4 every
0.48 µm in x, the technology LEF's pitches, on which every keldyn pin has access points on the
track grid. The platform's own make_tracks.tcl lays them the other way round (Metal1 every 0.48 µm,
Metal2 every 0.42 µm); the pin-access check of this project judges the cells on both (below).

Six rules come from the block's runs and its review (doc/design_review.rst, "Faults found while
routing the block" and "Review of the routed block"):

* Keep every keldyn cell out from under a via stack of the power grid. The platform's ``pdn.tcl``
  joins each TopMetal1 strap (2.2 µm wide every 75.6 µm) to the Metal1 rails with a stack whose
  Metal2 pad lies across the rail; pdngen does not look at standard cells, and every keldyn cell
  has Metal2 that crosses its rails, so a cell under a strap is shorted (B2). Place the keldyn
  cells between the straps, as ``block/place.tcl`` does, or leave the rows under the straps to
  kit cells. signoff's LVS of the routed block finds such a short.
* Place each N cell beside the P cell it drives and set its N-to-P nets dont_touch, so that no
  repair step puts a kit buffer on them (a P input driven by a kit cell is wrong), and give them a
  wider spacing so that Q and Q_N do not run side by side (B3):

  .. code-block:: tcl

     set_dont_touch [get_nets np_*]
     create_ndr -name np_apart -spacing {Metal2 0.63 Metal3 0.63 Metal4 0.63 Metal5 0.63}
     foreach net [get_nets np_*] { assign_ndr -ndr np_apart -net [get_full_name $net] }

* Keep P outputs short: a P stage's difference falls with its load, and the P Liberty's
  max_capacitance is 8 fF (B4).
* Constrain the hold of every CMOS input of a keldyn cell with
  ``set_multicycle_path -hold -1 -rise_from [get_clocks clk] -to [get_pins ...]`` (README, Timing),
  and keep delay cells off the latch outputs that feed them (B5).
* Keep the clock tree as clock tree synthesis built it. The keldyn cells' CLK arcs are combinational,
  so the repair steps see a path from the clock through a P cell to a port as a data path and put
  buffers on the cells' clock nets (B6): skip the repair right after clock tree synthesis
  (``SKIP_CTS_REPAIR_TIMING = 1``) and set every clock net dont_touch before global routing, as
  ``block/clock.tcl`` does.
* Refer the P outputs' output delay to the P cell's clock pin (``-reference_pin``), so that the
  capture carries the same clock tree as the launch (B7).

Results
-------

Figures of the run of ``make block`` at the commit that recorded the review of the block
("Review of the routed block"), on 8 cores (about 100 s of flow stages), and of the checks that read
it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - Die, core
     - 160 µm by 160 µm; core 119.52 µm by 117.18 µm
     - ``block/config.mk``, the floorplan's snapping
   * - Cell area, utilisation
     - 1049 µm², 7 % of the core (341 µm² of it keldyn's seven cells)
     - ``report_design_area`` on ``6_final.odb``
   * - Wire length
     - 1547 µm (Metal2 457, Metal3 917, Metal4 150, Metal5 21), 278 vias
     - ``5_2_route.log``
   * - Detailed route, antennas
     - no violation
     - ``5_route_drc.rpt``, ``5_2_route.log``
   * - DRC and LVS of the block
     - clean
     - signoff's ``routed`` check
   * - Kit cells
     - 9 sg13g2_dllr_1, 10 clock buffers (sg13g2_buf_1 to sg13g2_buf_16), 10 sg13g2_dlygate4sd3_1
       on the input ports' paths
     - ``6_final.v``

In ``.ci/run`` on a clean clone of commit a713f19 pinned to two cores (``taskset -c 0,1``), the
block step (``make block``) took 85 s and the test step 914 s: the tests (389 in 83 s), the
routed-load, timing and pin-access checks (the last 125 s) and ``signoff run``. The whole run took
1827 s, with 794 s of characterisation; on six cores it took 797 s.

Timing at four corners
~~~~~~~~~~~~~~~~~~~~~~

``make block_timing`` runs OpenSTA once for each corner on ``6_final.v`` and ``6_final.spef`` with
``block/kd_block.sdc`` and a propagated clock, reading the kit Liberty of the corner and keldyn's N
and P Liberty of the corner, and writes ``build/block_timing/report.txt``. The kit has no Liberty at
slow and −40 °C, so there the kit cells take their slow_1p08V_125C tables derated with
set_timing_derate by the factors of ``lib/kit_cold_derate.csv`` (``make kit_cold_derate``): for
each cell the largest ratio of its simulated delays at −40 °C and 125 °C for late paths and the
smallest for early ones, and the latch's setup and hold ratios for its checks. Slews are not
derated. The check judges setup and hold inside the block (to the latches' data and reset pins and
the keldyn cells' CMOS inputs), each output's setup and hold at the P pin that drives it, where the
latch-fed hold lands, and the design rules. Slacks in ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup inside
     - Hold inside
     - Output setup at the P pins
     - Output hold at the P pins
   * - typ_1p20V_25C
     - +0.405
     - +0.173
     - +0.496
     - +0.079
   * - slow_1p08V_125C
     - +0.201
     - +0.313
     - +0.298
     - +0.161
   * - slow_1p08V_m40C (derated kit cells)
     - +0.100
     - +0.131
     - −0.023
     - +0.140
   * - fast_1p32V_m40C
     - +0.573
     - +0.093
     - +0.622
     - +0.038

The worst setup inside the block is the path from the latch u_lat5 to the select of u_nmux1; the
worst hold inside is the latch u_lat8 into kd_dyn_buf_1 at the falling edge that opens the latch,
where the review's multicycle puts it, except at slow and −40 °C, where it is the reset's removal
at u_lat8. The outputs are referred to their P cell's clock pin (``-reference_pin``), a tenth of
the period before the falling edge for setup and 0 ns after it for hold, until the decision time of
kd_dr2cmos_1 is known. At the output ports themselves OpenSTA moves a P output's edge to the kit's
thresholds, which the P output never reaches (design review C8), so the report gives those figures
(down to −2.229 ns of setup at slow and −40 °C) but the check reads the P pins. There the lane's Q_N
at slow and −40 °C misses setup by 0.023 ns, the P multiplexer's slowest data arc (K4); the block
bench, on an ideal clock, finds the lane's difference 0.406 V before CLK falls at that corner. The
P outputs also pass the P Liberty's max_transition of 0.06 ns, the top of its slew grid, at every
corner but fast. These misses are rows of ``signoff/pending`` (``block_timing:*``).

The N-then-P paths with the block's parasitics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/block.sp`` simulates the keldyn cells of the block, extracted, with the RC networks of
their N-to-P nets and P outputs from the block's SPEF (``make block`` writes them with
``keldyn/spef.py``), an ideal clock, the gate of the lane's latch input on each port and the lane's
stimulus, at every corner. The held N level is the lowest of the output that does not evaluate
over each evaluation. Figures of ``signoff sim signoff/keldyn.toml block`` on the same block:

.. list-table::
   :header-rows: 1

   * - Corner
     - Correct
     - Smallest P difference (V)
     - P low (V)
     - Highest N low (V)
     - Held N level against VDD (V)
   * - typ_1p20V_25C
     - all 8 cycles, 3 paths
     - 0.794
     - 0.000001
     - 0.249
     - −0.050
   * - slow_1p08V_125C
     - all
     - 0.628
     - 0.000005
     - 0.231
     - −0.043
   * - slow_1p08V_m40C
     - all
     - 0.406
     - 0.000002
     - 0.222
     - −0.039
   * - fast_1p32V_m40C
     - all
     - 0.881
     - 0.000001
     - 0.267
     - −0.060

The held level at typical (−0.0504 V) and fast misses the budget's VDD − 0.05 V, as the cells' own
held rows do (``n_held_real_q_*``); the issue "The held N output, and a datasheet for every 0.1
cell" changes the cells for it. The clock tree's skew between the cells is not in this bench: the
review of the block ran it with each cell clocked at its routed arrival at slow and −40 °C on the
first clock tree (``tests/cases/review/block_clock_skew.sp``), and every row still passed.

Routed load
~~~~~~~~~~~

``make routed_load`` reads the SPEF, the routed netlist, each corner's Liberty and the tolerances
of ``lib/keldyn_load_sensitivity.csv``. The whole load of an N-to-P net is its SPEF capacitance,
coupling counted to ground, and the fall capacitance of the P input it drives. Figures at slow and
−40 °C in fF:

.. list-table::
   :header-rows: 1

   * - N cell
     - Q wire, whole load
     - Q_N wire, whole load
     - Difference (tolerance)
     - max_capacitance
   * - u_nmux0
     - 1.582, 3.393
     - 1.214, 3.026
     - 0.367 (0.145)
     - 8.377
   * - u_nmux1
     - 1.650, 3.461
     - 1.451, 3.263
     - 0.198 (0.145)
     - 8.377
   * - u_ninv
     - 0.435, 1.939
     - 0.835, 2.337
     - 0.398 (0.130)
     - 13.435
   * - u_nbuf
     - 0.522, 2.026
     - 0.803, 2.304
     - 0.279 (0.130)
     - 13.435

Every net is far within max_capacitance, no kit cell sits on one, and the SPEF holds no coupling
between any Q and its Q_N. The two N multiplexers that feed u_pmux differ by 0.435 fF (np_m0_q_n
against np_m1_q) against 0.258 fF at slow and −40 °C. OpenROAD's router does not match two nets to
a tenth of a femtofarad, so the four pairs and the P multiplexer's drivers are listed misses; the
macro is to match them by mirrored wiring.

Pin access
~~~~~~~~~~

``make pin_access`` runs OpenROAD's ``pin_access`` (``keldyn/checks/pin_access.tcl``) on every
signal pin and counts the access points that lie on a track, exact to the database unit: a point
counts on Metal1 where its y lies on a Metal1 track and on Metal2 where its x lies on a Metal2
track, and a pin passes with two such points on either layer. It reads the coordinates itself,
because OpenROAD types a point on the centre line of a narrow pin as on the grid wherever the pin
lies. It judges the cells in three places: in the routed block (``6_final.odb`` without its signal
wires and fill) on ``block/tracks.tcl``; each cell alone on ``block/tracks.tcl`` in R0, MX, MY and
R180; and each cell alone on the platform's make_tracks.tcl at the seven sites and four rows of one
3.36 µm by 30.24 µm period of that grid in the same four orientations, 112 placements. Each pin
gets the least count on each layer over its placements and the number of placements that miss. A
miss that no ``pin_access:`` row of ``signoff/pending`` names fails the check, as does a row under
which nothing misses. The run below took 60 s on 8 workers and 160 s on two pinned cores.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pins
     - Block (M1, M2)
     - Alone, block tracks (M1, M2, misses)
     - Alone, platform tracks (M1, M2, misses)
   * - kd_dyn_inv_1, kd_dyn_buf_1
     - A, A_N
     - 2, 4
     - 2, 4, 0 of 4
     - 1, 0, 24 of 112
   * -
     - CLK; Q, Q_N
     - 5, 5; 4, 4
     - same, 0
     - 3, 0; 2, 0; 0
   * - kd_dyn_mux2_1
     - A, A_N; B, B_N
     - 2, 3; 4, 3
     - same, 0
     - 1, 0, 48 of 112; 0, 0, 36 of 112
   * -
     - S, S_N; CLK; Q, Q_N
     - 13, 13; 42, 42; 3, 3
     - same, 0
     - 9, 0; 11, 11; 2, 0; 0
   * - kd_dyp_inv_1
     - A, A_N, CLK; Q, Q_N
     - 3, 3; 6, 6
     - same, 0
     - 3, 0; 5, 0; 0
   * - kd_dyp_mux2_1
     - A, A_N, B, B_N
     - 2, 4
     - same, 0
     - 1, 0, 16 of 112
   * -
     - S, S_N; CLK; Q, Q_N
     - 10, 10; 3, 3; 3, 3
     - same, 0
     - 5, 0; 2, 1; 2, 0; 0
   * - sg13g2_dllr_1 (kit)
     - D, GATE_N, RESET_B; Q, Q_N
     - 1, 3; 1, 3; 1, 5; 4, 4; 3, 3
     - as in the block, 0 (``--kit``)
     - D 116, GATE_N 160, RESET_B 48 of 224 (``--kit``)
   * - sg13g2_buf_1 to sg13g2_buf_16 (kit)
     - A; X
     - 4 to 6, 5 to 12; 2 to 18, 3 to 18
     - as in the block, 0 (``--kit``)
     - A of buf_1, buf_2 and buf_4: 44, 48 and 20 of 224; X of buf_2: 4 (``--kit``)
   * - sg13g2_dlygate4sd3_1 (kit)
     - A; X
     - 1, 7; 6, 6
     - as in the block, 0 (``--kit``)
     - 0 of 224 (``--kit``)

On the block's tracks every keldyn pin passes everywhere. On the platform's tracks twelve input
pins have one access point on a Metal1 track and none on a Metal2 track at some placements (328 of
3,696 pin placements), as the kit's own inputs do (440 of 3,360, swept on 3.78 µm rows with
``--kit``, a run of 147 s on 8 workers that ``make test`` leaves out). These misses are the
``pin_access:platform/*`` rows of ``signoff/pending``: use ``block/tracks.tcl`` as ``MAKE_TRACKS``.
The planted fault ``pin_off_track`` moves pin A of kd_dyn_inv_1 in its committed LEF half a track
in x and in y, and the check on the block's tracks must list it; moved half a track in one
direction only, the pin still passes on the other layer.
