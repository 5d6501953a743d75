# keldyn cell library

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := kd_dyn_inv_1 kd_dyn_buf_1
SOURCES := $(wildcard keldyn/*.py keldyn/cells/*.py) layout/rules.toml

all: views

# Python packages the generators import, in a venv under build/
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Layouts and LEF abstracts under build/
views: $(VENV)/ready $(SOURCES)
	$(PYTHON) -m keldyn.build $(CELLS)

# Copy the rebuilt abstracts over the committed ones
update: views
	cp build/lef/*.lef lef/

test: views
	$(PYTHON) -m pytest -q tests
	signoff run signoff/keldyn.toml

clean:
	rm -rf build

.PHONY: all views update test clean
