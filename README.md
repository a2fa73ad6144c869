# Vistrel

Vistrel is a 9-bit, 50 kS/s fully differential SAR ADC for IHP SG13G2 on 1.2 V sg13_lv devices,
drawing about 20 uW. Its DAC is a switched-capacitor integrator: a C_DAC precharged to +/-VREF
shares its charge with an equal C_IN, which halves the step, and the integrator adds or subtracts
C_IN's charge on C_OUT by the previous decision. The same integrator samples the input with a gain
of C_IN/C_OUT = 0.5, so there is no separate sample-and-hold, and the capacitor area does not grow
with resolution. The design follows "Small Area DAC using SC Integrator for SAR ADC" (Sections 3.1
and 3.2).

```
 VINP/VINN --[TG]--+ C_IN a         b +--[sw]--+                     +--> comparator: preamplifier,
                   |   ||-----------|  |        |  C_OUT in feedback  |    StrongARM, SR latch
                   +--[join]   [b-join]+-->  virtual grounds --> folded-cascode OTA --+--> DECISION
                   |  share                       (auto-zeroed through an             |
                  C_DAC (+/-VREF precharge)        NMOS auxiliary pair)  <-- SC CMFB --+
 IBIAS --> cascode bias mirrors --> OTA, CMFB replica, comparator; VCMI divider of VREFP/VREFN
 CLK --> sequencer (SystemVerilog, d_cosim) --> RC break-before-make and kit inverters --> switch gates
```

The OTA inputs and the DAC plates sit at VCMI = 0.30 V, the midpoint of VREFP = 0.43 V and
VREFN = 0.17 V (4 % above 0.25 V apart, so that the plate parasitics of the drawn core leave the
full scale wider than +/-0.5 V at every corner); the OTA outputs and comparator inputs sit at VDD/2. A conversion takes 25 cycles of
a 1.25 MHz clock: the input is sampled with the bottom plates of C_INP and C_INN joined while the
OTA is auto-zeroed (cycles 0 to 3), transferred to C_OUT (cycle 4), and eight shares and transfers
follow with nine decisions; the code is valid in cycle 23.

## Results

The core (OTA, CMFB, switches and capacitors) is drawn by `layout/core.py` and its extracted netlist
(Magic, capacitance only) is what the converter benches simulate; the comparator, the bias, the
drivers and the sequencer are schematic. Figures are from the `.ci/run` rehearsal of commit 0d4e738
in a clean clone on 2026-12-25 (`signoff run signoff/vistrel.toml`), unless a row says otherwise.
The model does not exist yet, so no figure comes from it.

| Row | Specification | tt | ss_cold | ff_hot | Level | Bench |
|---|---|---|---|---|---|---|
| Code error after endpoint fit (`function_tt`, `code_error`) | at most 2 LSB | 1.13 LSB | 0.53 LSB | 1.66 LSB | extracted core | convert |
| Endpoint gain (`endpoint_gain`, own row) | at most 1 | 0.978 | 0.976 | 0.983 | extracted core | convert |
| Integrator error at the end of phi2 (`settling`) | at most 0.5 LSB | 0.0030 LSB | 0.0074 LSB | 0.0025 LSB | extracted core | settle |
| OTA phase margin, phi2 configuration (`phase_margin`) | at least 60 deg | 90.9 deg | 97.1 deg | 89.1 deg | extracted core | loop |
| CMFB phase margin (`cm_phase_margin`) | at least 45 deg | 86.5 deg | 89.2 deg | 86.0 deg | extracted core | loop |
| Loop gain at 100 Hz (shown) | | 71.2 dB | 71.3 dB | 62.1 dB | extracted core | loop |
| Smallest vds - vdsat of OTA and bias devices (`device_margin`, own row) | at least 50 mV | 91.0 mV | 77.1 mV | 83.9 mV | schematic | headroom |
| OTA open-loop gain at 1 kHz (shown) | | 72.9 dB | 72.5 dB | 72.2 dB | schematic | headroom |
| Start-up to VCMO within 10 mV (`startup`) | at most 20 us | 6.0 us | 4.4 us | 6.8 us | extracted core | startup |
| Settled VCMO against VDD/2 (`startup_level`, own row) | within 10 mV | 3.0 mV | 6.3 mV | -2.7 mV | extracted core | startup |
| Held C_DAC leakage, differential (`hold_leakage`, own row) | within 10 pA | -0.4 pA | -0.3 pA | 3.4 pA | extracted core | hold |
| Input-plate leakage, differential (`input_plate_leakage`, own row) | within 10 pA | -1.5 pA | -0.7 pA | -70.9 pA, not met, out of reach after three attempts | extracted core | hold |
| Power at 1.2 V, 27 C, 50 kS/s (`power`, `power_stretch`) | at most 50 uW (stretch 30 uW) | 23.2 uW (converter 21.4, references 0.1, sequencer the rest) | | | extracted core, rest transistors | power |
| Largest switch on-resistance (`switch_resistance`, shown) | | | 72.4 kohm (share switch at 0.45 V) | | schematic | switches |
| Non-overlap gap at the switch gates (`switch_gap`, own row) | at least 2 ns | 5.11 ns | 7.91 ns | 2.90 ns | extracted core | gap |
| Offset, \|mean\| + 3 sigma, 20 samples (`offset`) | at most 10 mV | 1.99 mV | 3.77 mV | | extracted core | offset |
| Error per empty transfer, \|mean\| + 3 sigma (`transfer_error`, own row) | within 0.12 mV | 0.116 mV | 0.150 mV, not met | | extracted core | transfer |
| SNDR, model agreement, logic, flow | see `signoff/pending` | not built | | | | |

The input and join gates reach 31 kohm at ss_cold (switches bench), since their NMOS is short to
leak less into the input plates at 105 C.

The drawn core (`signoff run signoff/core.toml`) passes DRC and LVS; its area is 57,252 um2
(178.5 x 320.7 um). Both halves are mirror images: bottom plates, virtual grounds, outputs and
fold nodes run on adjacent tracks between vss shields, and their mirrored couplings agree within
0.02 fF except to the supplies (`scripts/coupling.py`). The C_DAC trim (4.3 um a side) is sized
from the converter's step ratio, 0.4985 a halving at tt (offset bench residues, extracted core),
because the share bench's small-signal ratio, 1.0000 with a 3.87 um trim, left every step 0.3 %
short of half.

![Drawn core](doc/layout.png)

The crossings of the specification's ranges (ss at 105 C, ff at 1.08 V, ff at -10 C, and the
passives against the transistors) are recorded in `doc/runs/crossings.txt`, run at commit 5361e01
with the 3.87 um trim: loop, settle, gap, startup and offset (two samples, the fewest that
`signoff sim` draws) met their rows at all seven. The convert bench at input common modes of
0.45 and 0.65 V gave the same codes as at each other at ss_cold and at ff_hot, and missed the code
error row at ff_hot with that trim (2.50 LSB); it has not been rerun with the 4.3 um trim. The
loop gain at 100 Hz follows temperature (62 dB at 105 C), which points at leakage on the held
nodes.

## Use

```
make sim CORNER=tt     # converts six DC levels on transistors, prints the six codes and code_error_lsb
make check             # builds, runs the unit tests, then signoff run on each configuration in signoff/
```

`make corners` runs the convert bench at ss_cold and ff_hot, `make mc` the offset and transfer
benches on 20 mismatch samples at tt and ss_cold and the convert bench on five mismatch samples at
tt (`mk/mismatch.toml`), and `make crossings` each block's shortest bench at the crossings and the
convert bench at input common modes of 0.45 and 0.65 V (`mk/crossings.toml`). All three append
what they print, failures too, to files under `doc/runs/`. `make layout` draws the core into
`build/layout/core.gds` and its picture into `doc/layout.png`, and `make kit-rules` measures LU.b
and the wide-line spacing on it. `make` alone builds the sequencer for d_cosim, the netlists of the
non-overlap stage and of the synthesised sequencer, and the core's GDS into `build/`.

### Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/vistrel.toml`; only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and vlnggen | every bench |
| Verilator | the sequencer inside ngspice, through vlnggen |
| Yosys with read_slang | netlists of the non-overlap stage and the synthesised sequencer |
| Python 3 | the netlister and the code-error measurement with its tests |
| KLayout's Python module (`$PYTHON_EXE`) with the kit's PCells | the drawn core and its picture |
| Magic and Netgen (through `signoff`) | DRC, LVS and extraction of the core |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, standard cells |

Only SIGNOFF PASS is signed off. Until the model, the layout and the logic checks exist,
`signoff run` ends SIGNOFF OPEN, with every open item listed in `signoff/pending`, which
`make check` prints.

The project's own measurement of two kit rules, LU.b (every N+ area outside a well within 20 um of
a substrate tie) and the wide-line spacing, is `layout/kit_rules.py`. `make check` runs it on the
drawn core, and it fails on a broken rule or a missing layout; on the last run the farthest N+
point lay 9.36 um from a tie and the smallest wide-line spacing margin was 0.40 um (Metal5).

### Benches

Run times are wall-clock seconds of one `signoff sim signoff/vistrel.toml BENCH --corner tt` on
this 8-core machine with six to eight other simulations running, one ngspice thread each, on the
extracted core.

| Bench | Deck | What it runs | Rows | Run time |
|---|---|---|---|---|
| convert | `benches/convert.sp` | whole converter with the sequencer in d_cosim, seven conversions, six DC levels | `function_tt`, `code_error`, `endpoint_gain` | 1104 s |
| settle | `benches/settle.sp` | converter with tenfold transfers, input common mode 0.45 and 0.65 V | `settling` | about 140 s |
| loop | `benches/loop.sp` | AC of the core in the phi2 configuration, differential and common-mode loops | `phase_margin`, `cm_phase_margin` | about 5 s |
| headroom | `benches/headroom.sp` | OTA and bias alone (schematic) at the phi2 operating point: vds - vdsat of every device and the open-loop gain at 1 kHz | `device_margin` | 2 s |
| hold | `benches/hold.sp` | core with its gates driven: precharge, share 1, then every switch off; leakage of the held plates and the share ratio | `hold_leakage`, `input_plate_leakage`, `share_ratio` | 6 s |
| startup | `benches/startup.sp` | supply ramp with the clock running, no initial conditions | `startup`, `startup_level` | about 420 s |
| offset | `benches/offset.sp` | converter with mismatch converting zero input in its real frame, offset from the code and the final residue | `offset` | 240 to 280 s a sample, 20 samples at tt and at ss_cold |
| transfer | `benches/transfer.sp` | converter with mismatch and bench-driven requests: held residue, one empty transfer | `transfer_error` | about 60 s a sample |
| power | `benches/power.sh` | one conversion of the converter, then the synthesised sequencer alone on kit transistor cells | `power`, `power_stretch` | about 500 s |
| gap | `benches/gap.sp` | converter over 14 cycles, gaps between phases at the switch gates | `switch_gap` | about 80 s |
| switches | `benches/switches.sp` | DC on-resistance of every signal switch over its range (schematic) | `switch_resistance` | 5 s |
| share | `benches/share.sp` | C_DAC top plate and C_IN input plate capacitance of the extracted core (`signoff/core.toml`) | none, figures printed | 5 s |
| overrange | `benches/overrange.sp` | +0.6 V and -0.6 V differential, each followed by mid-scale | none, codes printed; not run by `signoff run` | not run on the extracted core |

The whole of `.ci/run` (`make check` in a clean clone) took about 67 minutes on 8 cores at commit 0d4e738, 3992 s of it in the spec group.
The offset bench (40 samples of two conversions each) takes over half of its CPU time.

## Files

| Path | Content |
|---|---|
| `spice/` | one hand-written subcircuit a block: `ota`, `cmfb`, `comparator`, `switches`, `caps`, `bias`, `drivers`, and the levels above, `core` (the drawn block) and `vistrel` (the analog top) |
| `layout/` | `core.py`, which draws the core with the kit's PCells, its picture script and the kit-rule measurement |
| `rtl/` | `sequencer.sv`, its d_cosim wrapper, and `nonoverlap.sv`, the kit gates of the break-before-make stage |
| `benches/` | plain ngspice decks, the shared fixtures under `benches/fixtures/`, and the power command |
| `scripts/` | the cell netlister, the synthesis script, the code-error measurement, the run recorder |
| `signoff/` | the locked limits, the converter's configuration, the drawn core's (`core.toml`) and the pending list |
| `mk/` | make rules of the logic and the layout, and the configurations of the mismatch and crossing runs |
| `doc/` | the design review, the design failures, the switch phases, the layout picture, recorded runs |
| `tests/` | unit tests of the code-error and kit-rule measurements, with their cases, and the planted faults under `tests/faults/` |
