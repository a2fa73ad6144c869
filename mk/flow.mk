FLOW_HOME ?= /opt/orfs/flow

# SEQUENCER THROUGH THE STOCK FLOW
.PHONY: flow
flow:
	mkdir -p build/flow
	FLOW_HOME=$(FLOW_HOME) bash benches/flow.sh
