# illstore: build, tests and the long sweeps
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test pytest signoff main tables plots layout layout-plot clean

all: build

-include mk/cosim.mk

build: cosim layout

# DRAWN SLICE, its GDS in build/ only
layout: build/layout/slice.gds

build/layout/slice.gds: layout/slice.py
	$(PYTHON) layout/slice.py $@

# PICTURE OF THE DRAWN SLICE
layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/slice.gds doc/plots/slice_layout.png

# TESTS
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending =="; cat signoff/pending; exit $$status

# MAIN JOB: the whole macro at tt, printing the pattern read back
main: build
	signoff sim signoff/illstore.toml pattern --corner tt
	$(PYTHON) benches/pattern.py --show build/signoff/illstore.sim.pattern/spec/pattern/tt

# SIZING TABLES
tables:
	$(PYTHON) tables/mos.py
	$(PYTHON) tables/delay.py

# PLOT OF THE PATTERN READ BACK, from the run that make main leaves
plots:
	$(PYTHON) docs/plots/pattern_plot.py

clean:
	rm -rf build tables/out
