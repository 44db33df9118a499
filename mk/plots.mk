# DATASHEET CURVES, OUTSIDE CI
# Each bench the datasheet's plots read runs once into build/datasheet/BENCH (signoff sim --out),
# and is run again only when its deck or a circuit changes; the wall and CPU time of every run are
# appended to build/datasheet/cpu.txt. The pattern and layout pictures come from make plots and make
# layout-plot.

DATASHEET := build/datasheet
LOOP_CORNERS ?= tt,ss,ff
NOISE_CORNERS ?= tt,ss,ff,sf,fs
MODEL_CORNERS ?= tt,ss,ff,sf,fs
# one ngspice at a time by default, for a shared machine
DATASHEET_JOBS ?= 1
DATASHEET_MISMATCH ?= build/model/mismatch_tt.csv
CIRCUITS := $(wildcard spice/*.sp) benches/busload.sp benches/readpath.sp
# The benches read the extracted slice that make extracted leaves; it is not remade from here, since
# the extraction is CI's build step.
EXTRACTED := build/extracted/slice_merged.spice
NEED_EXTRACTED = @test -f $(EXTRACTED) || { echo "datasheet-plots: no $(EXTRACTED); run make extracted" >&2; exit 1; }
TIMED = /usr/bin/time -a -o $(DATASHEET)/cpu.txt -f "$(1): %e s wall, %U s user, %S s system"
DATASHEET_PLOTS := doc/plots/inl_cells.png doc/plots/noise_breakdown.png doc/plots/settle_tt.png doc/plots/loop_margins.png

.PHONY: datasheet-plots

datasheet-plots: $(DATASHEET_PLOTS)

$(DATASHEET)/loop.done: benches/loop.sp $(CIRCUITS)
	$(NEED_EXTRACTED)
	@mkdir -p $(DATASHEET)
	$(call TIMED,loop $(LOOP_CORNERS)) signoff sim signoff/illstore.toml loop --corner $(LOOP_CORNERS) -j $(DATASHEET_JOBS) --out $(DATASHEET)/loop
	touch $@

$(DATASHEET)/noise.done: benches/noise.sp $(CIRCUITS)
	$(NEED_EXTRACTED)
	@mkdir -p $(DATASHEET)
	$(call TIMED,noise $(NOISE_CORNERS)) signoff sim signoff/illstore.toml noise --corner $(NOISE_CORNERS) -j $(DATASHEET_JOBS) --out $(DATASHEET)/noise
	touch $@

# The settle bench with one line added before its error measure: each case's SAR difference
# written to settle_case_N in the run folder.
$(DATASHEET)/settle_wave.sp: benches/settle.sp
	@mkdir -p $(DATASHEET)
	sed '/^  let error = 100\*abs(sample - final)/i\  wrdata settle_case_$$case difference' $< > $@
	grep -q "wrdata settle_case" $@

$(DATASHEET)/settle_wave.done: $(DATASHEET)/settle_wave.sp sweeps/plots.toml $(CIRCUITS)
	$(NEED_EXTRACTED)
	$(call TIMED,settle_wave tt) signoff sim sweeps/plots.toml settle_wave --corner tt -j 1 --out $(DATASHEET)/settle_wave
	touch $@

# every corner in one call, since --out is emptied first
$(DATASHEET)/model.done: benches/model_bench.py benches/inl.py $(wildcard trim/*.py) $(CIRCUITS)
	$(NEED_EXTRACTED)
	@mkdir -p $(DATASHEET)
	$(call TIMED,model $(MODEL_CORNERS)) signoff sim signoff/illstore.toml model --corner $(MODEL_CORNERS) -j $(DATASHEET_JOBS) --out $(DATASHEET)/model
	touch $@

$(DATASHEET_MISMATCH):
	$(MAKE) model-mismatch MODEL_CORNER=tt

# the model's 64 cells from the tt run's parameters, as make model-linearity computes them
$(DATASHEET)/model/linearity_tt.csv: $(DATASHEET)/model.done $(DATASHEET_MISMATCH) $(wildcard model/*.py)
	set -o pipefail; $(PYTHON) -m model linearity $(DATASHEET)/model/spec/model/tt/model_params.json $(DATASHEET_MISMATCH) $(DATASHEET)/model \
	  | tee $(DATASHEET)/model/linearity_tt.txt

doc/plots/inl_cells.png: doc/plots/inl_plot.py doc/plots/runs.py $(DATASHEET)/model/linearity_tt.csv
	$(PYTHON) doc/plots/inl_plot.py $(DATASHEET)/model $(DATASHEET)/model/linearity_tt.csv

doc/plots/noise_breakdown.png: doc/plots/noise_plot.py doc/plots/runs.py $(DATASHEET)/noise.done
	$(PYTHON) doc/plots/noise_plot.py $(DATASHEET)/noise

doc/plots/settle_tt.png: doc/plots/settle_plot.py doc/plots/runs.py $(DATASHEET)/settle_wave.done
	$(PYTHON) doc/plots/settle_plot.py $(DATASHEET)/settle_wave

doc/plots/loop_margins.png: doc/plots/loop_plot.py doc/plots/runs.py $(DATASHEET)/loop.done
	$(PYTHON) doc/plots/loop_plot.py $(DATASHEET)/loop
