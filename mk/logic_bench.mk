# SEQUENCER AROUND THE MODEL IN ICARUS
.PHONY: logic
logic:
	mkdir -p build/logic
	bash benches/logic.sh
