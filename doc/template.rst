Cell template
=============

Every keldyn row cell is double-height and sits on the kd_dh site. VSS runs on both outer rails and
VDD in the middle, so a cell can be flipped about X without changing its rails, and the lower and
upper halves are mirror images about the VDD rail. Rows are made with ``-additional_sites`` beside
the CoreSite rows of sg13g2_stdcell, and a kit cell fits either half.

The numbers below are drawn by ``keldyn/template.py``. Those that come from a design rule are
derived from ``layout/rules.toml``, which is checked against the kit's own tables when it loads.

Site and rails
--------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - SITE
     - kd_dh, CLASS CORE, SYMMETRY X Y, 0.48 µm by 7.56 µm (``lef/kd_dh_site.lef``)
   * - Cell width
     - a multiple of 0.48 µm
   * - Rails
     - Metal1, 0.44 µm wide, centred on y = 0, 3.78 and 7.56 µm, the full cell width
   * - Pin tracks
     - Metal1 horizontal at y = k × 0.42 µm, Metal2 vertical at x = k × 0.48 µm from the cell origin
   * - Pins
     - Metal1, each over at least two Metal1 and Metal2 track crossings that no other shape blocks
   * - NWell
     - one band from y = 1.75 to 5.81 µm, 0.24 µm (NW.e) beyond the left and right edges
   * - Taps
     - a ptap strip under each VSS rail and an ntap strip under the VDD rail, Activ 0.30 µm tall,
       the full width, one contact on every site at x = 0.24 + k × 0.48 µm
   * - pSD
     - over each ptap strip, 0.03 µm (pSD.c1) beyond the Activ on all sides; over the PMOS rows from
       y = 1.75 to 3.60 µm and from 3.96 to 5.81 µm, the full cell width
   * - prBoundary
     - the cell outline on layer 189/4

Device rows
-----------

In lower-half coordinates (the upper half is the mirror image about y = 3.78 µm):

.. list-table::
   :header-rows: 1

   * - Row
     - Activ from
     - Activ to
     - Set by
   * - NMOS
     - 0.48 µm
     - 1.44 µm
     - pSD.j from the ptap pSD; NW.d from the NWell edge
   * - Gate contacts
     - centre 1.66 µm
     -
     - Cnt.e from the NMOS Activ
   * - PMOS
     - 2.06 µm
     - 3.30 µm
     - NW.c from the NWell edge; pSD.i below the pSD edge at 3.60 µm
   * - Clock poly line
     - centre 3.30 µm
     -
     - M1.b from the VDD rail for its contact

NMOS Activ keeps 0.11 µm (half of Act.b, on the grid) from the cell sides, and PMOS Activ keeps
0.18 µm (pSD.c) so that a cell is clean on its own as well as beside others.

Checks
------

The template was fixed after ``signoff run signoff/keldyn.toml`` passed its drc and abutment checks
on kd_dyn_inv_1 and kd_dyn_buf_1. The abutment check placed the two cells against each other in
every flip and against sg13g2_inv_1, sg13g2_fill_1 and sg13g2_mux2_1 in the lower and the upper
half, and the kit's DRC deck found no violation on its 34 side-by-side junctions in 10 rows.
