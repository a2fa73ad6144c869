# Paths are relative to the repository root.
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/spice/sequencer_gates.json

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer
yosys hierarchy -check -top sequencer

# MAP
yosys synth -top sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean

# Constants go to tie cells and port-to-port wires get buffers, so every SPICE net has a driver.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# CHECK AND WRITE
yosys check -assert
yosys tee -o build/spice/sequencer_gates.stat stat -liberty $liberty
yosys write_json $output
