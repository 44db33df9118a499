# illstore: build, tests and the long sweeps
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build test pytest signoff main tables plots crossings layout extracted layout-plot clean

all: build

-include mk/cosim.mk
-include mk/model.mk
-include mk/flow.mk
-include mk/plots.mk
-include mk/supply.mk

build: cosim layout extracted flow

# DRAWN SLICE, its GDS in build/ only
layout: build/layout/slice.gds

build/layout/slice.gds: layout/slice.py
	$(PYTHON) layout/slice.py $@

# EXTRACTED SLICE for the benches of signoff/illstore.toml: Magic's netlist with each transistor's
# fingers joined
extracted: build/extracted/slice_merged.spice

build/extracted/slice_merged.spice: build/layout/slice.gds layout/merge.py
	signoff extract signoff/slice.toml slice
	$(PYTHON) layout/merge.py build/extracted/slice.spice $@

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

# CROSSINGS, OUTSIDE CI
# Each block's shortest bench once at the corners of sweeps/crossings.toml; the rows' lines are
# kept in build/crossings/summary.txt and recorded in the README, misses too.
CROSSINGS := ff_low,ss_hot,ss_rcbcs,ff_rcwcs
CROSSING_BENCHES := bandwidth droop lvlshift startup settle loop replica_loop
crossings: build
	@mkdir -p build/crossings; : > build/crossings/summary.txt; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) > build/crossings/$$bench.txt 2>&1; \
	  grep -E "^row|not measured|rror" build/crossings/$$bench.txt | tee -a build/crossings/summary.txt; \
	done

# SIZING TABLES
tables:
	$(PYTHON) tables/mos.py
	$(PYTHON) tables/delay.py
	$(PYTHON) tables/switch.py

# PLOT OF THE PATTERN READ BACK, from the run that make main leaves
plots:
	$(PYTHON) doc/plots/pattern_plot.py

clean:
	rm -rf build tables/out
