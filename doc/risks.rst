Settled risks
=============

Two risks of the architecture were settled on kd_dyn_inv_1 and kd_dyn_buf_1. The runs named here
are ``signoff run`` on the project as committed, unless a probe copy is named.

LVS keeps C_S
-------------

C_S is an sg13_lv_pmos whose source, drain and well are all on VDD, so an LVS flow that drops shorted
dummy devices could drop it and leave the swing unchecked. It does not. The lvs check matches 9
devices in each cell, C_S among them, and reports its size with the others.

.. list-table::
   :header-rows: 1

   * - Case
     - Run
     - Result
   * - Cells as drawn
     - ``signoff run --only lvs``
     - pass, 9 devices and 7 ports match in both cells
   * - C_S gate cut in the layout only
     - probe copy with the layout half of ``tests/faults/cs_cut.patch`` applied, ``--only lvs``
     - fail in both cells: the C_S gate is an unmatched net of the layout, and the schematic's CS
       net is left without its pmos gate
   * - C_S gate cut in schematic and layout
     - the planted fault ``cs_cut`` in the faults check
     - LVS passes, as expected for a consistent cut, and the swing row ``n_low_slow_inv_q`` fails
       at 0.78 to 0.96 V against 0.30 V

The fault stays in the faults check, so a later change to the extraction or the generator that
loses C_S is caught by the swing rows.

Reduced-swing outputs
---------------------

An N-type output falls only to its low level, from 0.17 V to 0.33 V depending on corner and load, and
never to VSS.

``levels`` in ``signoff/keldyn.toml`` gives each output's highest 0 and lowest 1, and the logic check
judges every simulated step against them. The cells pass with Q and Q_N at [0.40 V, VDD − 0.05 V],
the looser limit of the interface budget. In a probe copy whose levels asked for a low level of at
most 0.10 V, the logic check failed 12 of 13 items with unloaded lows of 0.148 V to 0.175 V, so the
levels are judged, not only read. The logic check runs the cells without the stated load, so the
corner-by-corner limits stay in the swing rows of ``signoff/keldyn.limits.toml``.

The kit's Liberty measures slews between 20 % and 80 % of VDD. At the maximum load of the swing rows,
20 % of VDD lies below the N low level at every corner, so those slews cannot be measured.

.. list-table::
   :header-rows: 1

   * - Corner
     - N low level at 6 fF extra load
     - 20 % of VDD
     - 30 % of VDD
   * - slow_1p08V_125C
     - 0.271 V
     - 0.216 V
     - 0.324 V
   * - typ_1p20V_25C
     - 0.294 V
     - 0.240 V
     - 0.360 V
   * - fast_1p32V_m40C
     - 0.322 V
     - 0.264 V
     - 0.396 V

The N-type Liberty therefore needs slew thresholds inside the N swing. A first proposal of 30 % and
70 % fails the review of the changes (finding C7 of the design review): 30 % of VDD is 0.36 V at
typical and 0.396 V at fast, below the 0.40 V that a cell may reach, and today's cells clear it by
only 53 to 74 mV in the settling tail. Each corner's Liberty will set its lower threshold inside the
swing with room at that corner's limit. In a probe copy with a one-point Liberty at 30 % and 70 %,
OpenSTA read the library with no complaint and Yosys read it, and signoff's liberty check passed its
OpenSTA, Yosys, conditions and pin items. The arcs check could not yet measure a delay, because the
CLK arcs of a precharged cell need an input sequence (``vectors``) that the characteriser must give.
The manual of signoff states that arcs are measured at the library's thresholds.

The first characterised Liberty settles both points. Each corner's library measures slews between
45 % and 85 % of VDD and delays at 50 %, so the lower slew threshold lies 0.19 V above the 0.30 V
limit at slow, 0.14 V above the 0.40 V limit at typical and 0.19 V above it at fast. Signoff's arcs
check drives CLK with a straight ramp scaled to those thresholds (a 10 ps slew is a 25 ps edge),
measures at them, and passes every delay, slew, capacitance and energy item of both cells at
typical and fast. The CLK arcs of a precharged cell need no ``vectors``: signoff precharges, sets
the inputs that the arc's ``when`` allows and raises CLK. It does not simulate the setup and hold of
such a cell, which the project's own tests cover, as the characterisation page describes.

P-type outputs rise only a few hundred millivolts, so no library-wide threshold in percent of VDD
that also suits the kit's cells lies inside their swing. OpenSTA accepted a per-pin
``output_signal_level`` with its own ``voltage_map`` without complaint, and the review of the changes
found that OpenSTA ignores it and rescales slews linearly where the driving and the loaded pin come
from libraries with different thresholds (finding C8). The P cells therefore sit in a Liberty of
their own, ``lib/keldyn_p_CORNER.lib``, with output thresholds inside the P swing (6 % of VDD for
delays, 2 % and 10 % for slews) and the input delay threshold of the N outputs (50 %), and dr2cmos
will join them, so that no P output net crosses libraries. OpenSTA then times an N output into a P
input as the P tables were taken (doc/characterization.rst). Signoff's liberty check passes the P
library, and its arcs check passes the P cell's CLK arcs, capacitance, energy and leakage, but it
drives a P data input with a straight ramp between the N levels and takes the input thresholds as
shares of those levels, so the P data arcs stay pending with a reason that starts with 'tool:'.
``tests/test_cross_library.py`` and ``tests/test_characterize.py`` compare them with ngspice.
