# SEQUENCER THROUGH THE KIT'S STOCK OPENROAD FLOW
# flow/run.sh routes rtl/sequencer.sv with ORFS ($FLOW_HOME) in build/flow, on 2 threads, and times
# and measures the result (build/flow/report/). Rebuilt when the RTL or a file of flow/ changes.

FLOW_SOURCES := rtl/sequencer.sv $(wildcard flow/*)
FLOW_STAMP := build/flow/flow.done

.PHONY: flow

flow: $(FLOW_STAMP)

$(FLOW_STAMP): $(FLOW_SOURCES)
	NUM_CORES=2 flow/run.sh
