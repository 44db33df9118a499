# SEQUENCER IN ICARUS

COSIM_SOURCES := benches/cosim/sequencer_cosim.sv rtl/sequencer.sv
LOGIC_BENCH_SOURCES := tests/logic/sequencer_tb.sv tests/logic/cascade_bench.sv tests/logic/sequencer_model.sv \
  tests/logic/record_check.sv rtl/sequencer.sv
LOGIC_RESET_SOURCES := tests/logic/reset_tb.sv rtl/sequencer.sv
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: cosim logic-bench logic-reset

# d_cosim image
cosim: build/sequencer_cosim.vvp

build/sequencer_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p build
	$(IVERILOG) -s sequencer_cosim -o $@ $(COSIM_SOURCES)

# self-checking bench, prints failures = N
logic-bench: build/sequencer_tb.vvp
	vvp -n build/sequencer_tb.vvp

build/sequencer_tb.vvp: $(LOGIC_BENCH_SOURCES)
	mkdir -p build
	$(IVERILOG) -s sequencer_tb -o $@ $(LOGIC_BENCH_SOURCES)

# reset test, prints unknown_outputs = N
logic-reset: build/reset_tb.vvp
	vvp -n build/reset_tb.vvp

build/reset_tb.vvp: $(LOGIC_RESET_SOURCES)
	mkdir -p build
	$(IVERILOG) -s reset_tb -o $@ $(LOGIC_RESET_SOURCES)
