PDK_ROOT ?= /opt/pdk
NGSPICE ?= ngspice
YOSYS ?= yosys
PYTHON ?= python3

STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_SPICE := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice
STDCELL_LIBERTY := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

LOGIC_OUTPUTS := build/cosim/sequencer_cosim.so build/spice/nonoverlap.spice \
	build/spice/sequencer_gates.spice

# SEQUENCER FOR D_COSIM

# vlnggen names its output after a .v source only, so for .sv sources it writes a bare .so,
# which is renamed here. It also exits with 0 when Verilator fails, and the rename then fails.
build/cosim/sequencer_cosim.so: rtl/sequencer_cosim.sv rtl/sequencer.sv
	rm -rf build/cosim/vlnggen
	mkdir -p build/cosim/vlnggen
	cd build/cosim/vlnggen && $(NGSPICE) vlnggen -- --top-module sequencer_cosim \
		$(abspath rtl/sequencer_cosim.sv) $(abspath rtl/sequencer.sv) > vlnggen.log 2>&1
	mv -f build/cosim/vlnggen/$$(ls -A build/cosim/vlnggen | grep '\.so$$') $@

# NON-OVERLAP STAGE

NONOVERLAP_YOSYS := read_liberty -lib $(STDCELL_LIBERTY); \
	read_slang rtl/nonoverlap.sv --top nonoverlap; hierarchy -check -top nonoverlap; \
	flatten; opt_clean -purge; check -assert; write_json build/spice/nonoverlap.json

build/spice/nonoverlap.spice: rtl/nonoverlap.sv scripts/netlist_cells.py
	mkdir -p build/spice
	$(YOSYS) -q -l build/spice/nonoverlap.log -p '$(NONOVERLAP_YOSYS)'
	$(PYTHON) scripts/netlist_cells.py build/spice/nonoverlap.json --top nonoverlap \
		--cells $(STDCELL_SPICE) -o $@

# SYNTHESISED SEQUENCER

build/spice/sequencer_gates.spice: rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/netlist_cells.py
	mkdir -p build/spice
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l build/spice/sequencer_gates.log \
		-c scripts/synth_sequencer.tcl
	$(PYTHON) scripts/netlist_cells.py build/spice/sequencer_gates.json --top sequencer \
		--name sequencer_gates --cells $(STDCELL_SPICE) -o $@
