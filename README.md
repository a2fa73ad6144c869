# Vistrel

Vistrel is a 9-bit, 50 kS/s fully differential SAR ADC for IHP SG13G2 on 1.2 V sg13_lv devices,
drawing about 23 uW. Its DAC is a switched-capacitor integrator: a C_DAC precharged to +/-VREF
shares its charge with an equal C_IN, which halves the step, and the integrator adds or subtracts
C_IN's charge on C_OUT by the previous decision. The same integrator samples the input with a gain
of C_IN/C_OUT = 0.5, so there is no separate sample-and-hold, and the capacitor area does not grow
with resolution. The design follows "Small Area DAC using SC Integrator for SAR ADC" (Sections 3.1
and 3.2).

```
 VINP/VINN --[TG]--+ C_IN a         b +--[str/crs]--+                  +--> comparator: preamplifier,
                   |   ||-----------|  |             |  C_OUT in feedback |    StrongARM, SR latch
                   +--[avc to VCMI] [b-join]+-->  virtual grounds --> folded-cascode OTA --+--> DECISION
                   |  share                       (auto-zeroed through an                 |
                  C_DAC (+/-VREF precharge)        NMOS auxiliary pair)  <-- SC CMFB ------+
 IBIAS --> cascode bias mirrors --> OTA, CMFB replica, comparator; VCMI divider of VREFP/VREFN
 CLK --> sequencer (SystemVerilog, d_cosim) --> RC break-before-make and kit inverters --> switch gates
```

The OTA inputs and the DAC plates sit at VCMI = 0.30 V, the midpoint of VREFP = 0.43 V and
VREFN = 0.17 V (4 % above 0.25 V apart, so that the full scale stays wider than +/-0.5 V at every
corner); the OTA outputs and comparator inputs sit at VDD/2. A conversion takes 25 cycles of a
1.25 MHz clock: the input is sampled with the bottom plates of C_INP and C_INN joined while the
OTA is auto-zeroed (cycles 0 to 3), transferred to C_OUT through the same VCMI gates (avc) as every
share (cycle 4), and eight shares and transfers follow with nine decisions; the code is valid in
cycle 23. The switch phases are tabulated in `doc/switch_phases.rst`.

Each share halves the step to within 0.034 % at every corner without a trim, because the C_DAC top
plate and the C_IN input plate are twins in capacitance (capacitance-only NMOS copies on the top
plate and a metal extension of its trunk), and vss shields stand between the share switch's two
stubs, between unlike capacitor columns and at the axis. A coupling between a held plate and a
plate that is reset every cycle loses its charge at each reset, which a small-signal bench cannot
see, so the halving bench measures each share's ratio with a transient of the real sequence.

## Results

The core (OTA, CMFB, switches and capacitors) is drawn by `layout/core.py` and its extracted netlist
(Magic, capacitance only) is what every converter bench simulates; the comparator, the bias, the
drivers and the sequencer are schematic, and signoff's netlist column names a bench "schematic"
whenever one of its blocks has no layout. The model does not exist yet, so no figure comes from it.

<!-- results: begin -->
<!-- results: end -->

Figures that the table does not carry, each from a named run on the extracted core:

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Step ratio, share 1 against the precharge (gain term) | 0.4887 | 0.4896 | 0.4875 | halving bench, `doc/runs/halving.txt` |
| Step ratio, shares 2 to 6, farthest from 0.5 | 0.49995 | 0.49998 | 0.50017 | halving bench, `doc/runs/halving.txt` |
| Loop gain at 100 Hz | 71.3 dB | 71.3 dB | 68.8 dB | loop bench, `signoff sim` at b594edf |
| VCMI excursion during a conversion | 35.7 mV | 17.6 mV | 69.0 mV | convert bench, `doc/runs/mismatch.txt` (tt) and `doc/runs/corners.txt` |

The halving stays within 0.031 % at the seven crossings (ss at 105 C, ff at 1.08 V, ff at -10 C,
and tt, ss and ff against the opposite passive corners; `doc/runs/halving.txt`). The convert bench at input common modes of 0.45 and 0.65 V gave
the same six codes as at 0.55 V at ss_cold and at ff_hot (`doc/runs/crossings.txt`), and five
mismatch samples at tt read 0.44 to 0.58 LSB of code error (`doc/runs/mismatch.txt`).

The VCMI excursion at ff_hot grew from 26.6 to 69.0 mV with the changes that made the halving
exact. It is the same at input common modes of 0.45 and 0.65 V, so the input plates' common-mode
charge is not its cause, which is not found yet (`signoff/pending`); no row is held to it.

The drawn core (`signoff run signoff/core.toml`) passes DRC and LVS and both its planted faults are
caught; its area is 63,373 um2 (201.5 x 314.5 um). Both halves are mirror images. From the
extracted netlist (`scripts/coupling.py`), tp couples 0.21 fF to ap and ap 0.00 fF to an, the plate
wiring is 52.3 fF on tp and 53.2 fF on ap, and every mirrored coupling of bp, vgp, ap and tp agrees
within 0.13 fF (vgp against vgn to outn and outp). C_OUTP and C_OUTN are interleaved by columns
(P N P N N P N P) about the array's centre, and C_IN and C_DAC are common-centroid inside a ring of
dummy units.

![Drawn core](doc/layout.png)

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
and the wide-line spacing on it; both need `$PYTHON_EXE`, the Python with the klayout module, and
stop when it is unset. `make record-signoff` saves the summary, spec table and values of the last
`make check` run of `signoff/vistrel.toml` into `doc/runs/signoff-vistrel.txt`, and `make results`
writes the results table above from that record. `make` alone builds the sequencer for d_cosim,
the netlists of the non-overlap stage and of the synthesised sequencer, and the core's GDS into
`build/`.

### Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/vistrel.toml`; only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and vlnggen | every bench |
| Verilator | the sequencer inside ngspice, through vlnggen |
| Yosys with read_slang | netlists of the non-overlap stage and the synthesised sequencer |
| Python 3 | the netlister, the code-error and coupling measurements with their tests, the results table |
| KLayout's Python module (`$PYTHON_EXE`) with the kit's PCells | the drawn core and its picture |
| Magic and Netgen (through `signoff`) | DRC, LVS and extraction of the core |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, standard cells |

Only SIGNOFF PASS is signed off. Until the model and the logic checks exist, `signoff run` ends
SIGNOFF OPEN, with every open item listed in `signoff/pending`, which `make check` prints.

The project's own measurement of two kit rules, LU.b (every N+ area outside a well within 20 um of
a substrate tie) and the wide-line spacing, is `layout/kit_rules.py`. `make check` runs it on the
drawn core, and it fails on a broken rule or a missing layout; on the last run the farthest N+
point lay 9.36 um from a tie and the smallest wide-line spacing margin was 0.40 um (Metal5).

### Benches

Each deck takes the configuration's Gear integration with reltol=1e-4, and the decks whose rows work
at the LSB level (convert, offset, startup, gap, overrange, and the converter part of power) set
reltol=1e-3 themselves and print the value they ran with. CPU times are user plus system seconds
of one run at tt (`doc/runs/bench_cpu.txt`, extracted core, one ngspice thread).

| Bench | Deck | What it runs | Rows | CPU a run |
|---|---|---|---|---|
| convert | `benches/convert.sp` | whole converter with the sequencer in d_cosim, seven conversions, six DC levels | `function_tt`, `code_error`, `endpoint_gain` | 470 s |
| halving | `benches/halving.sp` | core with its gates driven by the drivers' edges: precharge, then eight shares into an emptied C_IN | `halving_error` | 8 s |
| settle | `benches/settle.sp` | converter with tenfold transfers, input common mode 0.45 and 0.65 V | `settling` | 125 s |
| loop | `benches/loop.sp` | AC of the core in the phi2 configuration, differential and common-mode loops | `phase_margin`, `cm_phase_margin` | 3 s |
| headroom | `benches/headroom.sp` | OTA and bias alone (schematic) at the phi2 operating point: vds - vdsat of every device and the open-loop gain at 1 kHz | `device_margin` | 1.4 s |
| hold | `benches/hold.sp` | core with its gates driven: precharge, share 1, then every switch off; leakage of the held plates | `hold_leakage`, `input_plate_leakage`, `share_ratio` | 7 s |
| startup | `benches/startup.sp` | supply ramp with the clock running, no initial conditions; time from the start of the ramp | `startup`, `startup_level` | 268 s |
| offset | `benches/offset.sp` | converter with mismatch converting zero input in its real frame, offset from the code and the final residue | `offset` | 153 s a sample, 20 samples at tt and at ss_cold |
| transfer | `benches/transfer.sp` | converter with mismatch and bench-driven requests: held residue, one empty transfer | `transfer_error` | 45 s a sample, 20 samples at tt and at ss_cold |
| power | `benches/power.sh` | one conversion of the converter, then the synthesised sequencer alone on kit transistor cells | `power`, `power_stretch` | 794 s |
| gap | `benches/gap.sp` | converter over 14 cycles, gaps between phases at the switch gates | `switch_gap` | 49 s |
| switches | `benches/switches.sp` | DC on-resistance of every signal switch over its range (schematic, ideal supply, since it is a DC bench of the switches alone) | `switch_resistance` | 3 s |
| share | `benches/share.sp` | C_DAC top plate and C_IN input plate capacitance of the extracted core (`signoff/core.toml`) | none, figures printed | 5 s |
| overrange | `benches/overrange.sp` | +0.6 V and -0.6 V differential, each followed by mid-scale | none, codes printed; not run by `signoff run` | 333 s |

The whole of `.ci/run` (`make check` in a clean clone with an empty HOME) took 28.9 minutes of
wall time on this 8-core machine and 203.9 CPU-minutes (user plus system, `/usr/bin/time`) at commit
e6ca047, against 200.0 CPU-minutes in the run before it at db1093c. That is at, not under, the
project's bound of 200 CPU-minutes; on 2 cores the wall time would be about 100 minutes. The 40
offset samples take 113 CPU-minutes and the 40 transfer samples 29 of them. The cuts that were
tried and left out, because they moved a figure or stopped a sample, are in
`doc/runs/bench_cpu.txt` and `doc/failures.rst`, and the bound stands open in `signoff/pending`.

## Files

| Path | Content |
|---|---|
| `spice/` | one hand-written subcircuit a block: `ota`, `cmfb`, `comparator`, `switches`, `caps`, `bias`, `drivers`, and the levels above, `core` (the drawn block) and `vistrel` (the analog top) |
| `layout/` | `core.py`, which draws the core with the kit's PCells, its picture script and the kit-rule measurement |
| `rtl/` | `sequencer.sv`, its d_cosim wrapper, and `nonoverlap.sv`, the kit gates of the break-before-make stage |
| `benches/` | plain ngspice decks, the shared fixtures under `benches/fixtures/`, and the power command |
| `scripts/` | the cell netlister, the synthesis script, the code-error and coupling measurements, the run recorder and the results table |
| `signoff/` | the locked limits, the converter's configuration, the drawn core's (`core.toml`) and the pending list |
| `mk/` | make rules of the logic and the layout, and the configurations of the mismatch and crossing runs |
| `doc/` | the design review, the design failures, the switch phases, the layout picture, recorded runs |
| `tests/` | unit tests of the code-error, coupling, results and kit-rule scripts, with their cases, and the planted faults under `tests/faults/` |
