# The plots need matplotlib, which Debian's Python has (apt-get install python3-matplotlib) and the
# default python3 has not, so they run under PLOT_PYTHON.
PLOT_PYTHON ?= /usr/bin/python3
DATASHEET_FROM ?= auto

.PHONY: datasheet

# auto takes the last run where build/signoff/NAME/report.json exists, else doc/runs/signoff-NAME.txt.
datasheet:
	$(PYTHON) scripts/datasheet.py --from $(DATASHEET_FROM) --plot-python $(PLOT_PYTHON) -o doc/datasheet.md
