# SUPPLY PATHS, OUTSIDE CI
# The supply bench's ripple on one VDDA group at a time (nine groups, then all and none), on the
# extracted slice, at fs, the supply row's worst corner, unless SUPPLY_PATHS_CORNER says otherwise.
# The table goes to build/supply_paths/ and is recorded in the README. Eleven runs of 17 to 22
# CPU-minutes at fs (about 210 in all, dev run with seven simulations on eight cores); one ngspice at
# a time by default, for a shared machine, and SUPPLY_PATHS_JOBS=4 runs four.

SUPPLY_PATHS_CORNER ?= fs
SUPPLY_PATHS_JOBS ?= 1
SUPPLY_PATHS_CONFIG ?= sweeps/supply_paths.toml

.PHONY: supply-paths

supply-paths: build
	@mkdir -p build/supply_paths
	set -o pipefail; SUPPLY_PATHS_JOBS=$(SUPPLY_PATHS_JOBS) signoff sim $(SUPPLY_PATHS_CONFIG) supply_paths \
	  --corner $(SUPPLY_PATHS_CORNER) --out build/supply_paths/run \
	  | tee build/supply_paths/supply_paths_$(SUPPLY_PATHS_CORNER).txt
