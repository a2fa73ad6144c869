# Vistrel build, simulation and sign-off
CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim corners mc crossings test check record-signoff results clean

all:

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/logic_bench.mk
include mk/model.mk

all: $(LOGIC_OUTPUTS) build/layout/core.gds

# CONVERTER ON TRANSISTORS
sim: all
	$(SIGNOFF) sim signoff/vistrel.toml convert --corner $(CORNER)

corners: all
	scripts/record_runs.sh doc/runs/corners.txt convert ss_cold ff_hot

mc: all
	@status=0; \
	scripts/record_runs.sh doc/runs/mismatch.txt offset --samples 20 tt ss_cold || status=1; \
	scripts/record_runs.sh doc/runs/mismatch.txt transfer --samples 20 tt ss_cold || status=1; \
	scripts/record_runs.sh --config mk/mismatch.toml doc/runs/mismatch.txt convert --samples 5 tt || status=1; \
	exit $$status

crossings: all
	scripts/crossings.sh

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m unittest discover -s tests -v

# Each run's printed summary is kept in build/signoff/NAME.out for make record-signoff.
check: all test
	@status=0; $(MAKE) --no-print-directory kit-rules || status=1; mkdir -p build/signoff; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); rm -f build/signoff/$$name.failed; \
		{ $(SIGNOFF) run $$config || touch build/signoff/$$name.failed; } | tee build/signoff/$$name.out; \
		[ ! -e build/signoff/$$name.failed ] || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# RESULTS FROM A RECORDED RUN
RECORD_CONFIG ?= vistrel
RESULTS_RECORD ?= doc/runs/signoff-vistrel.txt

record-signoff:
	$(PYTHON) scripts/results.py record $(RECORD_CONFIG) -o doc/runs/signoff-$(RECORD_CONFIG).txt

results:
	$(PYTHON) scripts/results.py table $(RESULTS_RECORD) --readme README.md

clean:
	rm -rf build
