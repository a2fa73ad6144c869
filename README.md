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

The OTA inputs and the DAC plates sit at VCMI = 0.30 V, the midpoint of VREFP = 0.425 V and
VREFN = 0.175 V; the OTA outputs and comparator inputs sit at VDD/2. A conversion takes 25 cycles of
a 1.25 MHz clock: the input is sampled with the bottom plates of C_INP and C_INN joined while the
OTA is auto-zeroed (cycles 0 to 3), transferred to C_OUT (cycle 4), and eight shares and transfers
follow with nine decisions; the code is valid in cycle 23.

## Results

Every figure below comes from the schematic (transistors, with junction areas and estimated wire
loads; no layout is drawn yet) in the run named, at tt (1.2 V, 27 C) unless a corner is given.
The model and the extracted core do not exist yet, so no figure comes from either.

| Row | Specification | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Code error after endpoint fit (`function_tt`, `code_error`) | at most 2 LSB | 0.354 LSB | 0.354 LSB | 0.534 LSB | convert |
| Endpoint gain (shown, no row yet) | | 1.0087 | 1.0087 | 1.0261 | convert |
| Integrator error at the end of phi2 (`settling`) | at most 0.5 LSB | 0.0025 LSB | 0.0061 LSB | 0.0010 LSB | settle |
| OTA phase margin, phi2 configuration (`phase_margin`) | at least 60 deg | 94.7 deg | 102.0 deg | 92.3 deg | loop |
| CMFB phase margin (`cm_phase_margin`) | at least 45 deg | 91.4 deg | 98.0 deg | 88.2 deg | loop |
| Loop gain at 100 Hz (shown) | | 72.4 dB | 72.6 dB | 61.4 dB | loop |
| Start-up to VCMO within 10 mV (`startup`) | at most 20 us | 6.0 us | 5.2 us | 6.8 us | startup |
| Offset, \|mean\| + 3 sigma, 20 samples (`offset`) | at most 10 mV | 4.40 mV from 19 samples, not measured | 4.49 mV from 18 samples, not measured | | offset |
| Error per transfer, mean +/- 3 sigma (`transfer_error`, own row) | within 0.12 mV | 0.087 mV from 19 samples, not measured | 0.105 mV from 18 samples, not measured | | offset |
| Power at 1.2 V, 27 C, 50 kS/s (`power`, `power_stretch`) | at most 50 uW (stretch 30 uW) | 20.2 uW | | | power |
| Largest switch on-resistance (`switch_resistance`, shown) | | 10.9 kohm | 72.4 kohm (share switch at 0.45 V) | 5.3 kohm | switches |
| Non-overlap gap at the switch gates (`switch_gap`, own row) | at least 2 ns | 5.14 ns | 7.96 ns | 2.91 ns | gap |
| VCMI largest excursion, converting (shown) | | 21.6 mV | 14.6 mV | 26.6 mV | convert |
| SNDR, model agreement, logic bench and reset, stock flow | see `signoff/pending` | not built | | | |

Every figure above is from the schematic. The tt column and the settle, loop, startup, gap and
switches benches at ss_cold and ff_hot were run one bench at a time with `signoff sim` on
2026-12-24 at commit c0c1b19; the convert figures at ss_cold and ff_hot are `make corners` at the
same commit (`doc/runs/corners.txt`), and the offset figures are the offset bench's mismatch run
at tt (`signoff sim` at commit c0c1b19) and `make mc` (`doc/runs/mismatch.txt`) at ss_cold. The offset rows have no
value yet, because one sample at tt and two at ss_cold stop with "timestep too small" at a
comparator strobe; the figures given are from the samples that ran. An over-range input of
+0.6 V and -0.6 V converts to 511 and 0, and the mid-scale conversion after each reads 256
(overrange bench at tt, `doc/runs/overrange.txt`).

## Use

```
make sim CORNER=tt     # converts six DC levels on transistors, prints the six codes and code_error_lsb
make check             # builds, runs the unit tests, then signoff run on each configuration in signoff/
```

`make corners` runs the convert bench at ss_cold and ff_hot and `make mc` the offset bench on 20
mismatch samples at tt and ss_cold; both append what they print, failures too, to files under
`doc/runs/`. `make` alone builds the sequencer for d_cosim and the netlists of the non-overlap
stage and of the synthesised sequencer into `build/`.

### Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/vistrel.toml`; only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and vlnggen | every bench |
| Verilator | the sequencer inside ngspice, through vlnggen |
| Yosys with read_slang | netlists of the non-overlap stage and the synthesised sequencer |
| Python 3 | the netlister and the code-error measurement with its tests |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, standard cells |

Only SIGNOFF PASS is signed off. Until the model, the layout and the logic checks exist,
`signoff run` ends SIGNOFF OPEN, with every open item listed in `signoff/pending`, which
`make check` prints.

The specification also asks for the project's own measurement of two kit rules (LU.b and the
wide-metal spacing rules). That script is not built, because signoff's drc check runs the kit's
deck, which holds both rules, on every drawn layout; no layout is drawn yet, so neither is checked.

### Benches

Run times are wall-clock seconds of one `signoff sim signoff/vistrel.toml BENCH --corner tt` on
this 8-core machine, with up to eight benches running side by side, one ngspice thread each.

| Bench | Deck | What it runs | Rows | Run time at tt |
|---|---|---|---|---|
| convert | `benches/convert.sp` | whole converter with the sequencer in d_cosim, seven conversions, six DC levels | `function_tt`, `code_error` | 720 s |
| settle | `benches/settle.sp` | converter with tenfold transfers, input common mode 0.45 and 0.65 V | `settling` | 99 s |
| loop | `benches/loop.sp` | AC of the core in the phi2 configuration, differential and common-mode loops | `phase_margin`, `cm_phase_margin` | 2 s |
| headroom | `benches/headroom.sp` | OTA and bias alone at the phi2 operating point: vds - vdsat of every device and the open-loop gain at 1 kHz | `device_margin` | 2 s |
| startup | `benches/startup.sp` | supply ramp with the clock running, no initial conditions | `startup`, `startup_level` | 289 s |
| offset | `benches/offset.sp` | converter with mismatch and bench-driven requests: the held residue at zero input, one empty transfer, then the comparator's trip points on a slow residue ramp | `offset`, `transfer_error` | 454 s for 20 samples on 8 cores, about 180 s a sample |
| power | `benches/power.sh` | one conversion of the converter, then the synthesised sequencer alone on kit transistor cells | `power`, `power_stretch` | 479 s |
| gap | `benches/gap.sp` | converter over 14 cycles, gaps between phases at the switch gates | `switch_gap` | 60 s |
| switches | `benches/switches.sp` | DC on-resistance of every signal switch over its range | `switch_resistance` | 5 s |
| overrange | `benches/overrange.sp` | +0.6 V and -0.6 V differential, each followed by mid-scale | none, codes printed; not run by `signoff run` | 485 s |

The whole of `.ci/run` (`make check` in a clean clone) took 1798 s (30 minutes) on 8 cores at commit 185261d, ending SIGNOFF OPEN. It has not been run on fewer
cores. The offset bench's 40 mismatch samples take about half of its CPU time.

## Files

| Path | Content |
|---|---|
| `spice/` | one hand-written subcircuit a block: `ota`, `cmfb`, `comparator`, `switches`, `caps`, `bias`, `drivers`, and the levels above, `core` (the block to be drawn) and `vistrel` (the analog top) |
| `rtl/` | `sequencer.sv`, its d_cosim wrapper, and `nonoverlap.sv`, the kit gates of the break-before-make stage |
| `benches/` | plain ngspice decks, and the power command |
| `scripts/` | the cell netlister, the synthesis script, the code-error measurement, the run recorder |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `doc/` | the design review, the design failures, recorded runs |
| `tests/` | unit tests of the code-error measurement, with their cases |
