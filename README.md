# keldyn

keldyn is a library of dynamic current-mode logic (DyCML) cells for IHP SG13G2 at 1.2 V, built from
sg13_lv_nmos and sg13_lv_pmos only. Its cells draw the same supply charge every cycle, whatever the
data, so that selection logic can sit next to a sensitive receiver. N-type stages precharge their
differential outputs and evaluate into a MOS capacitor C_S; complementary P-type stages pre-discharge
and evaluate from their own C_S, and the two alternate NORA style on one clock.

The cells are double-height (site kd_dh, 0.48 um by 7.56 um, VSS on both outer rails and VDD in the
middle) and are placed beside sg13g2_stdcell in rows made with `-additional_sites`.

## Cells

| Cell | Evaluation (CLK = 1) | Precharge (CLK = 0) | Size |
|---|---|---|---|
| kd_dyn_inv_1 | Q = !A, Q_N = !A_N | Q = Q_N = 1 | 5.28 um by 7.56 um |
| kd_dyn_buf_1 | Q = A, Q_N = A_N | Q = Q_N = 1 | 5.28 um by 7.56 um |

Every signal is a differential pair (A and A_N, Q and Q_N), and each cell has one clock pin CLK.
CLK_B is made inside the cell. The inputs must be complementary and must not change while CLK is
high.

## Set-up

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with `venv`, GNU make,
ngspice, Magic, Netgen and KLayout, and the sign-off command `signoff`, which the project needs as a
tool. Two commands do all the set-up and the checks:

    make          # builds every view under build/ (layouts, LEF), with the Python packages in build/venv
    make test     # runs the tests, then signoff run signoff/keldyn.toml

`make update` copies the rebuilt LEF over the committed files in `lef/`. Only a `signoff run` whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list in `signoff/pending`, which also holds every cell, bench, study and planted fault that is not
built yet.

## Layout

| Path | Contents |
|---|---|
| keldyn/ | generators: rule table, template, devices, cells, LEF |
| layout/rules.toml | the rules the generators draw to, checked against the kit's tables |
| cells/ | CDL schematics and Verilog models |
| lef/ | committed LEF abstracts and the site |
| benches/ | ngspice benches that signoff runs at every corner |
| signoff/ | sign-off configuration, specification and the pending list |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | template, design review, risks and milestones |
