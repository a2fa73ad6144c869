PYTHON_EXE ?= /opt/eda/bin/python3

LAYOUT_OUTPUTS := build/layout/core.gds doc/layout.png

.PHONY: layout

layout: $(LAYOUT_OUTPUTS)

build/layout/core.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py $@

doc/layout.png: build/layout/core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# PROJECT'S OWN KIT-RULE MEASUREMENT
.PHONY: kit-rules

kit-rules: build/layout/core.gds
	$(PYTHON_EXE) layout/kit_rules.py build/layout/core.gds
