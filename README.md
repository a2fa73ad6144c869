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

RESULTS_TABLE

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

BENCH_TABLE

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
