# CELL MODEL, OUTSIDE CI
# The corner's parameters come from the model bench's run folder unless PARAMS names a file; the
# cells' offset and gain spread from the mismatch runs of make model-mismatch. Results go to build/model.

MODEL_CORNER ?= tt
MODEL_SAMPLES ?= 30
# one ngspice at a time by default, for a shared machine
MODEL_JOBS ?= 1
PARAMS ?= build/signoff/illstore.sim.model/spec/model/$(MODEL_CORNER)/model_params.json
MISMATCH ?= build/model/mismatch_$(MODEL_CORNER).csv
MODEL_RUNS := build/signoff/model.sim.model_mismatch/spec/model_mismatch

.PHONY: model-mismatch model-linearity model-sine model-trim model-inputs

# offset and gain of one cell through the readout at code 8, one run a mismatch sample
model-mismatch: build
	@mkdir -p build/model
	set -o pipefail; signoff sim sweeps/model.toml model_mismatch --corner $(MODEL_CORNER) --samples $(MODEL_SAMPLES) -j $(MODEL_JOBS) \
	  | tee build/model/mismatch_$(MODEL_CORNER).txt
	$(PYTHON) -m model collect $(MODEL_RUNS) $(MODEL_CORNER) $(MODEL_SAMPLES) $(MISMATCH)

model-inputs:
	@mkdir -p build/model
	@test -f $(PARAMS) || { echo "model: no parameters at $(PARAMS); run 'signoff sim signoff/illstore.toml model --corner $(MODEL_CORNER)' or give PARAMS=FILE" >&2; exit 1; }
	@test -f $(MISMATCH) || { echo "model: no mismatch table at $(MISMATCH); run 'make model-mismatch' or give MISMATCH=FILE" >&2; exit 1; }

# INL of the 64 cells over 41 levels after each cell's trim over the nine
model-linearity: model-inputs
	set -o pipefail; $(PYTHON) -m model linearity $(PARAMS) $(MISMATCH) build/model | tee build/model/linearity_$(MODEL_CORNER).txt

# SNDR and dynamic range of a long full-scale sine, without and with 50 mV at 1 MHz on VDDA
model-sine: model-inputs
	$(PYTHON) -m model sine $(PARAMS) $(MISMATCH) build/model 0.05

# PRODUCTION TRIM ON THE MODEL
# The tester's readings at the middle code, the code the trim picks from them, the readings again at
# that code, and the trim's fit, as the tester runs them.
model-trim: model-inputs
	@set -o pipefail; \
	$(PYTHON) -m model readings $(PARAMS) $(MISMATCH) 8 build/model/readings_code8.csv && \
	$(PYTHON) -m trim pick build/model/readings_code8.csv 8 | tee build/model/trim_pick.txt && \
	code=$$(sed -n 's/^gain_code = \([0-9]*\)$$/\1/p' build/model/trim_pick.txt) && \
	test -n "$$code" || { echo "model: the trim picked no code" >&2; exit 1; }; \
	$(PYTHON) -m model readings $(PARAMS) $(MISMATCH) $$code build/model/readings_picked.csv && \
	$(PYTHON) -m trim fit build/model/readings_picked.csv $$code build/model/coefficients.csv && \
	echo "coefficients: build/model/coefficients.csv" && \
	$(PYTHON) -m model judge $(PARAMS) $(MISMATCH) $$code build/model/coefficients.csv build/model
