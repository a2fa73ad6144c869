# The kit's PCells run under the Python that has the klayout module, which $PYTHON_EXE names.
# No other Python is tried in its place.
LAYOUT_PYTHON = $(if $(PYTHON_EXE),$(PYTHON_EXE),$(error PYTHON_EXE is not set: it must name the Python that has the klayout module))
CHECK_PYTHON = command -v '$(LAYOUT_PYTHON)' > /dev/null || \
	{ echo "error: PYTHON_EXE=$(LAYOUT_PYTHON) is not an executable Python" >&2; exit 1; }

LAYOUT_OUTPUTS := build/layout/core.gds doc/layout.png

.PHONY: layout

layout: $(LAYOUT_OUTPUTS)

build/layout/core.gds: layout/core.py
	@$(CHECK_PYTHON)
	$(LAYOUT_PYTHON) layout/core.py $@

doc/layout.png: build/layout/core.gds layout/plot.py
	@$(CHECK_PYTHON)
	$(LAYOUT_PYTHON) layout/plot.py $< $@

# PROJECT'S OWN KIT-RULE MEASUREMENT
.PHONY: kit-rules

kit-rules: build/layout/core.gds
	@$(CHECK_PYTHON)
	$(LAYOUT_PYTHON) layout/kit_rules.py build/layout/core.gds
