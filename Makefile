# keldyn cell library

VENV := build/venv
PYTHON := $(VENV)/bin/python
N_CELLS := kd_dyn_inv_1 kd_dyn_buf_1 kd_dyn_mux2_1
P_CELLS := kd_dyp_inv_1 kd_dyp_mux2_1
CELLS := $(N_CELLS) $(P_CELLS)
WORKERS ?= $(shell nproc)
SOURCES := $(wildcard keldyn/*.py keldyn/cells/*.py) layout/rules.toml
CHARACTERISER := $(wildcard keldyn/characterize/*.py) signoff/keldyn.limits.toml lib/keldyn_low_mismatch.csv \
	lib/keldyn_lane_mismatch.csv benches/lane.sp benches/lane.inc benches/lane_stimulus.inc

all: views liberty verilog

# Python packages the generators import, in a venv under build/
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Layouts and LEF abstracts under build/
build/gds/ready: $(VENV)/ready $(SOURCES)
	$(PYTHON) -m keldyn.build $(CELLS)
	touch $@

# Netlists with parasitics, the ones that signoff simulates
build/extracted/ready: build/gds/ready $(CELLS:%=cells/%.cdl)
	signoff extract signoff/keldyn.toml $(CELLS)
	touch $@

# Liberty of every corner under build/lib, the N cells in keldyn_CORNER.lib and the P cells in
# keldyn_p_CORNER.lib
build/lib/ready: build/extracted/ready $(CHARACTERISER)
	$(PYTHON) -m keldyn.characterize $(N_CELLS) $(P_CELLS) --workers $(WORKERS)
	touch $@

# Verilog models with specify blocks from the typical Liberty of their kind, under build/verilog
build/verilog/ready: build/lib/ready keldyn/specify.py $(CELLS:%=cells/%.v)
	$(PYTHON) -m keldyn.specify build/lib/keldyn_typ_1p20V_25C.lib $(N_CELLS:%=cells/%.v) --out build/verilog
	$(PYTHON) -m keldyn.specify build/lib/keldyn_p_typ_1p20V_25C.lib $(P_CELLS:%=cells/%.v) --out build/verilog
	touch $@

# The routed block of block/ through OpenROAD-flow-scripts, into build/block ([routed] of signoff)
BLOCK_RESULTS := build/block/results/ihp-sg13g2/kd_block/base
# The nets of the block bench (benches/block.sp): the N-to-P nets and the P outputs
BLOCK_RC_NETS := np_m0_q np_m0_q_n np_m1_q np_m1_q_n np_inv_q np_inv_q_n np_buf_q np_buf_q_n \
	lane_q lane_q_n inv_q inv_q_n buf_q buf_q_n
build/block/ready: build/gds/ready $(wildcard block/*) $(wildcard lef/*.lef) $(wildcard lib/*.lib)
	rm -rf build/block/results build/block/logs build/block/reports build/block/objects
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block \
		NUM_CORES=$(WORKERS)
	$(PYTHON) -m keldyn.spef $(BLOCK_RESULTS)/6_final.spef build/block/kd_block_rc.sp $(BLOCK_RC_NETS)
	touch $@

views: build/gds/ready
liberty: build/lib/ready
verilog: build/verilog/ready
block: build/block/ready

# Copy the rebuilt abstracts, Liberty and Verilog models over the committed ones
update: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib build/lib/keldyn_loads.csv lib/
	cp build/verilog/*.v cells/

test: all block
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m keldyn.checks.routed_load --out build/routed_load --pending signoff/pending
	$(PYTHON) -m keldyn.block_timing --pending signoff/pending
	$(PYTHON) -m keldyn.checks.pin_access --workers $(WORKERS) --pending signoff/pending
	signoff run signoff/keldyn.toml

clean:
	rm -rf build

# C_S sizing study under build/study, against the figures of the last signoff run (make test)
study: build/extracted/ready
	$(PYTHON) -m keldyn.studies.cs_sizing

# Mismatch of the N low level at each load limit, on 3 workers, written over
# lib/keldyn_low_mismatch.csv, which max_capacitance reads
low_mismatch: build/extracted/ready
	$(PYTHON) -m keldyn.studies.low_mismatch

# The lane's figures at the N multiplexer's load edge under mismatch, on 4 workers, written over
# lib/keldyn_lane_mismatch.csv, which max_capacitance reads
lane_mismatch: build/extracted/ready
	$(PYTHON) -m keldyn.studies.lane_mismatch

# Charge spread per fF of load difference between Q and Q_N of each N cell and between the two N
# drivers of the P multiplexer, on 3 workers, written over lib/keldyn_load_sensitivity.csv, which the
# routed-load check reads
load_sensitivity: build/extracted/ready
	$(PYTHON) -m keldyn.studies.load_sensitivity

# N-to-P nets of the routed block against max_capacitance and the load tolerances, figures in
# build/routed_load/routed_load.csv; a miss that signoff/pending does not list fails
routed_load: build/block/ready
	$(PYTHON) -m keldyn.checks.routed_load --out build/routed_load --pending signoff/pending

# Cold derate of the block's kit cells at slow and -40 C, simulated at both slow temperatures on 2
# workers, written over lib/kit_cold_derate.csv, which block_timing reads
kit_cold_derate: $(VENV)/ready
	$(PYTHON) -m keldyn.studies.kit_cold_derate

# The routed block timed by OpenSTA at every corner, reported in build/block_timing/report.txt; a
# failure that signoff/pending does not list fails
block_timing: build/block/ready
	$(PYTHON) -m keldyn.block_timing --pending signoff/pending

# Pin access of every keldyn pin in the routed block and with each cell alone on the block's and the
# platform's tracks, reports in build/pin_access; a miss that signoff/pending does not list fails
pin_access: build/block/ready
	$(PYTHON) -m keldyn.checks.pin_access --workers $(WORKERS) --pending signoff/pending

.PHONY: all views liberty verilog block update test clean study low_mismatch lane_mismatch load_sensitivity \
	routed_load kit_cold_derate block_timing pin_access
