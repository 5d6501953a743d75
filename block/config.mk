# keldyn block for OpenROAD-flow-scripts: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk,
# from the project's root with WORK_HOME=build/block (the project's `make block` does this)
KELDYN := $(abspath $(dir $(DESIGN_CONFIG))..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = kd_block
export DESIGN_NICKNAME = kd_block

# A structural netlist: synthesis only reads it
export SYNTH_NETLIST_FILES = $(KELDYN)/block/kd_block.v
export SDC_FILE = $(KELDYN)/block/kd_block.sdc

# keldyn's double-height site, abstracts, Liberty and layouts. On ihp-sg13g2 the platform builds
# LIB_FILES from ADDITIONAL_TYP_LIBS, so ADDITIONAL_LIBS is joined to it.
export ADDITIONAL_SITES = kd_dh
export ADDITIONAL_LEFS = $(KELDYN)/lef/kd_dh_site.lef $(wildcard $(KELDYN)/lef/kd_dy*.lef)
export ADDITIONAL_LIBS = $(KELDYN)/lib/keldyn_typ_1p20V_25C.lib $(KELDYN)/lib/keldyn_p_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(KELDYN)/lib/keldyn_slow_1p08V_125C.lib $(KELDYN)/lib/keldyn_p_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(KELDYN)/lib/keldyn_fast_1p32V_m40C.lib $(KELDYN)/lib/keldyn_p_fast_1p32V_m40C.lib
export ADDITIONAL_GDS = $(wildcard $(KELDYN)/build/gds/kd_dy*.gds)

# Tracks on the technology LEF's pitches, on which every keldyn pin has two points
export MAKE_TRACKS = $(KELDYN)/block/tracks.tcl

# The kit's power ring wants a core of 100 um or more
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140

# Each N cell beside the P cell it drives, and no kit cell on an N-to-P net or a P output
export POST_FLOORPLAN_TCL = $(KELDYN)/block/place.tcl
export IO_CONSTRAINTS = $(KELDYN)/block/io.tcl
export DONT_BUFFER_PORTS = 1

# The flow repairs hold at the typical corner alone; 0.2 ns of margin there keeps the input latches'
# hold at both slow corners (-0.158 ns at slow and -40 C without it). block/place.tcl keeps delay cells
# off the latches' outputs into the keldyn cells
export HOLD_SLACK_MARGIN = 0.2

# The clock tree stays as built: no timing repair right after it, and its nets dont_touch before the
# repair at global routing (block/clock.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_GLOBAL_ROUTE_TCL = $(KELDYN)/block/clock.tcl

# Fill cells alone, since decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
