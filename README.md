# keldyn

keldyn is a library of dynamic current-mode logic (DyCML) cells for IHP SG13G2 at 1.2 V, built from
sg13_lv_nmos and sg13_lv_pmos only. Its cells draw the same supply charge every cycle, whatever the
data, so that selection logic can sit next to a sensitive receiver. The charge spread figures are
nominal, with both inputs of a pair switching together on sharp edges. A driver whose complement
lags (such as sg13g2_dllr_1), input edges near max_transition, and device mismatch can each raise
the spread past 0.1 fC. N-type stages precharge their differential outputs and evaluate into a MOS
capacitor C_S; complementary P-type stages pre-discharge and evaluate from their own C_S, and the
two alternate NORA style on one clock.

The cells are double-height (site kd_dh, 0.48 um by 7.56 um, VSS on both outer rails and VDD in the
middle) and are placed beside sg13g2_stdcell in rows made with `-additional_sites`.

## Cells

| Cell | Evaluation (CLK = 1) | Precharge (CLK = 0) | Size |
|---|---|---|---|
| kd_dyn_inv_1 | Q = !A, Q_N = !A_N | Q = Q_N = 1 | 5.28 um by 7.56 um |
| kd_dyn_buf_1 | Q = A, Q_N = A_N | Q = Q_N = 1 | 5.28 um by 7.56 um |
| kd_dyp_inv_1 | Q = !A, Q_N = !A_N | Q = Q_N = 0 | 4.32 um by 7.56 um |
| kd_dyn_mux2_1 | Q = S ? B : A, Q_N = S ? B_N : A_N | Q = Q_N = 1 | 8.64 um by 7.56 um |
| kd_dyp_mux2_1 | Q = S ? B : A, Q_N = S ? B_N : A_N | Q = Q_N = 0 | 8.64 um by 7.56 um |

Every signal is a differential pair (A and A_N, Q and Q_N), and each cell has one clock pin CLK.
CLK_B is made inside the cell. The inputs of an N-type cell (kd_dyn_*) must be complementary and
must not change while CLK is high, and so must the select pair S and S_N of kd_dyp_mux2_1. The
other inputs of a P-type cell (kd_dyp_*) come from N-type outputs on the same clock: they are both
high while CLK is low and one of them falls in evaluation, which is what lets the two stages cascade
without a self-timed buffer. Never drive a P-type data input from a kit cell, and never drive an
N-type cell from another N-type cell on the same clock: both of its inputs start high, so both
outputs fall (tests/cases/direct_nn.sp shows it).

Two kd_dyn_mux2_1 feeding one kd_dyp_mux2_1 make a 4:1 lane. Every corner is rated at 500 MHz, at
most 80 % of the lane's highest clock rate there with any load on the N outputs up to their
max_capacitance (doc/multiplexers.rst).

## Timing

`lib/` holds two Liberty files per corner (typ_1p20V_25C, slow_1p08V_125C, slow_1p08V_m40C,
fast_1p32V_m40C): keldyn_CORNER.lib for the N-type cells and keldyn_p_CORNER.lib for the P-type
cells. Read both. The N outputs swing only from VDD down to about 0.2 to 0.4 V, so the N library
takes delays at 50 % of VDD and slews between 45 % and 85 %. The P outputs rise only a few hundred
millivolts, so the P library takes output delays at 6 % of VDD and slews between 2 % and 10 %, and
its input delays at 50 %, where the N library's arrival times are. The kit has no slow corner at
−40 °C, but the N evaluation is up to 27 % slower there than at 125 °C, so time your block at all
four corners. Each N output's max_capacitance is the largest load at which its low level still
meets the interface budget, less a margin for device mismatch. On kd_dyn_mux2_1 it is the smaller
of that and the largest load at which the lane still runs at 625 MHz, less the lane's own margin;
the lane sets it at typical and at both slow corners. Keep N-to-P nets short and never buffer them.

OpenSTA times an N output into a P input correctly (doc/characterization.rst shows how), but it
extrapolates a P output into any pin or port of another library to that library's thresholds,
which the P output never reaches. Read P arrival times at the P output pin, and let P outputs drive
only P-library inputs.

Two limits of OpenSTA with these cells are known. It checks max_capacitance on Q and Q_N only with a
propagated clock or none, because the clock arcs carry an ideal clock onto the outputs. And
`report_power` gives both Q and Q_N the clock's activity while only one of them switches in a
cycle, so it reports about twice the power; budget with the charge per period that
`signoff sim signoff/keldyn.toml swing` prints (inv_charge, about 15 fC at typical with the stated
load), and add the CLK pin's capacitance times VDD for each cycle, which the clock tree supplies.

Every input that a CMOS source drives (the inputs of the N-type cells and the select pair of a P-type
multiplexer) carries setup_rising and hold_falling checks to CLK. The setup is the later of two
edges: the last at which the outputs still evaluate correctly, and the last at which the supply
charge from the rising CLK edge on stays within 0.025 fC of an early edge's, because an input that
moves near the rising CLK edge sends the charge it couples into the cell to VSS instead of VDD, and
from one clock period into the next. OpenSTA takes a hold_falling check
against the falling edge before the launching edge, which passes an input that a rising-edge flop
changes in the middle of evaluation. Constrain every CMOS-driven data input of these cells with

    set_multicycle_path -hold -1 -rise_from [get_clocks clk] -to [get_pins {u1/A u1/A_N}]

so that the hold of a path launched by the rising edge is checked against the falling edge that
ends the evaluation. Leave out `-rise_from` and a latch that is transparent while CLK is low, the
usual driver, gets a false violation of one clock period.

## Using the cells in a block

doc/block.rst shows how to add keldyn to an OpenROAD-flow-scripts design: the site
(`ADDITIONAL_SITES = kd_dh`), the abstracts, Liberty and layouts (`ADDITIONAL_LEFS`,
`ADDITIONAL_LIBS`, which the ihp-sg13g2 platform reads through `ADDITIONAL_TYP_LIBS` and the slow
and fast lists, and `ADDITIONAL_GDS`), and the tracks (`MAKE_TRACKS = block/tracks.tcl`, on which
every pin has two access points on the grid). Keep every keldyn cell out from under a via stack of
the power grid: the platform's `pdn.tcl` joins its TopMetal1 straps to the rails through a stack
whose Metal2 pad would short the cells' own Metal2. Place each N cell beside the P cell it drives,
and set the N-to-P nets dont_touch and apart. `block/` is a routed example of all five cells beside
kit latches.


You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with `venv`, GNU make,
ngspice, Magic, Netgen, KLayout, OpenROAD with OpenSTA and OpenROAD-flow-scripts under
`$FLOW_HOME`, and the sign-off command `signoff`, which the project needs as a tool. Two commands do
all the set-up and the checks:

    make          # builds every view under build/: layouts, LEF, extracted netlists, Liberty, Verilog
    make test     # routes the block, runs the tests, the block's checks, then signoff run signoff/keldyn.toml

`make test` routes the block of `block/` (`make block`), then checks its N-to-P nets' loads
(`make routed_load`), its timing at four corners (`make block_timing`) and the cells' pin access
(`make pin_access`); each fails on a miss that `signoff/pending` does not list. `make
load_sensitivity` and `make kit_cold_derate` run the studies behind the routed-load tolerances and
the kit cells' derate at slow and −40 °C. `make study` runs the C_S sizing study (doc/cs_sizing.rst) on the figures of the last `make test`,
and `make low_mismatch` and `make lane_mismatch` the mismatch studies behind max_capacitance
(lib/keldyn_low_mismatch.csv and lib/keldyn_lane_mismatch.csv, doc/characterization.rst). `make` characterises the cells at every corner, which takes about 15
minutes on two cores; `make WORKERS=2` limits the parallel ngspice runs. `make update` copies the
rebuilt LEF, Liberty and Verilog over the committed files in `lef/`, `lib/` and `cells/`. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list in `signoff/pending`, which also holds every cell, bench, study and planted fault that is not
built yet.

## Layout

| Path | Contents |
|---|---|
| keldyn/ | generators: rule table, template, devices, cells, LEF, Verilog specify blocks |
| keldyn/characterize/ | characteriser: ngspice decks, setup and hold search, Liberty writer |
| layout/rules.toml | the rules the generators draw to, checked against the kit's tables |
| cells/ | CDL schematics and Verilog models |
| lef/ | committed LEF abstracts and the site |
| lib/ | committed N and P Liberty of each corner, and the load limits behind max_capacitance |
| keldyn/checks/ | the project's own checks of the routed block: pin access, routed load |
| block/ | the routed block: netlist, OpenROAD-flow-scripts settings, SDC, placement, tracks |
| benches/ | ngspice benches that signoff runs at every corner |
| signoff/ | sign-off configuration, specification and the pending list |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | template, characterisation, the routed block, design review, risks and milestones |
