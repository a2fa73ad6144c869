# Vistrel build, simulation and sign-off
CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim corners mc crossings test check clean

all:

include mk/logic.mk
include mk/layout.mk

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

check: all test
	@status=0; $(MAKE) --no-print-directory kit-rules || status=1; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
