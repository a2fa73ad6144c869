MODEL_CORNERS ?= tt ss_cold ff_hot
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: model sndr

# MODEL FIT AND SINE
# The model bench fits the parameters from its block decks at each corner and converts the
# coherent sine with them, so both targets run it.
model: all
	scripts/record_runs.sh doc/runs/model.txt model $(MODEL_CORNERS)

sndr: all
	$(SIGNOFF) sim signoff/vistrel.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS))
	@for corner in $(MODEL_CORNERS); do \
		mkdir -p build/sndr/$$corner; \
		cp build/signoff/vistrel.sim.model/spec/model/$$corner/codes.txt build/sndr/$$corner/codes.txt || exit 1; \
		printf '%s: ' $$corner; $(PYTHON) scripts/sndr.py build/sndr/$$corner/codes.txt | tr '\n' ' ' || exit 1; \
		echo "(build/sndr/$$corner/codes.txt)"; \
	done
