Milestones
==========

A release is cut with ``signoff run signoff/keldyn.toml --release`` only when ``signoff/pending`` is
empty. Until then releases 0.1 to 0.3 are milestones, tracked here. Every item that is not built has
a ``todo:`` row in the pending list.

.. list-table::
   :header-rows: 1

   * - Milestone
     - Contents
     - State
   * - 0.1
     - rule table, template, kd_dyn_inv_1, kd_dyn_buf_1, kd_dyp_inv_1, kd_dyn_mux2_1,
       kd_dyp_mux2_1, the swing bench, Liberty at four corners, the C_S sizing study and the
       routed block
     - rule table, template, the five cells with their layouts, LEF, Verilog and Liberty at four
       corners, the swing, nora, history, nmux, pmux, lane and block benches, the C_S sizing study
       and the routed block with its pin-access, routed-load and four-corner timing runs are built.
       Open: the N held level under the real P inputs and the P multiplexer's charge with
       unequally loaded drivers (listed misses), the P data arcs that signoff cannot drive (a
       ``tool:`` row), and the block's listed misses: Q and Q_N loads that the router does not
       match, twelve input pins with one on-grid point on the platform's tracks, and its timing at
       the P output ports and the latch-fed hold race (doc/block.rst)
   * - 0.2
     - kd_dyn_and2_1, kd_dyp_and2_1, kd_dyn_stb_1, kd_mcml_inv_1, kd_dr2cmos_1 and the cascade
       benches
     - not started
   * - 0.3
     - kd_nora_mux4x8, its timing model, the pin-access sweep of its pins, the comparison table
       and the Taguchi study
     - not started
   * - 0.4
     - kd_cml_latch_1 and kd_cml_div2_1 on npn13G2
     - not started
