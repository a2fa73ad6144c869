Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan,
each working concrete cases through it. A second review of the plan followed, and the changes made
while the first transistor-level converter was built were reviewed the same way. Each row below
gives the failing case, its severity, the fix or the reason for none, and the run that covers it.
Runs named here are the benches in ``benches/`` under ``signoff sim`` or ``signoff run``; figures
and their levels are in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A constant error per transfer (OTA offset, pedestal of the virtual-ground switches) is
       integrated nine times: 0.6 mV of OTA offset gives 2.5 LSB of DNL and about 11 times the
       offset at the input.
     - critical
     - The plan chopped the OTA; that was replaced (see R2-1 and R2-2). The OTA is auto-zeroed
       once per conversion through an NMOS auxiliary pair, so its residual offset is tens of uV,
       and the pedestal is kept small and common mode.
     - offset bench (``vos_mv`` from the code of a real conversion) and transfer bench
       (``hold_offset_mv``, ``transfer_error_mv``) on 20 mismatch samples at tt and ss_cold
       (rows ``offset`` and ``transfer_error``). The model bench takes the OTA and pedestal terms
       from the transfer deck and adds the per-transfer error at the ``transfer_error`` row's
       bound, 0.12 mV, in both directions to its SNDR runs (row ``sndr``).
   * - DR2
     - After the joined-plate transfer each C_IN still held the input common mode less VCMI, so
       the share-1 node rose to about 0.5 V, where the NMOS share switch is off at ss_cold.
     - major
     - The bottom plates are now joined while sampling (R3-1), so C_IN carries no common-mode
       charge after the transfer. The CLEAR cycle is kept and shorts each C_IN before share 1.
     - settle bench at input common modes of 0.45 and 0.65 V (row ``settling``). The convert
       bench at both common-mode limits at ss_cold and ff_hot gave the codes of 0.55 V, 0.37 and
       0.54 LSB of code error, on the twin-plate core (``doc/runs/crossings.txt``).
   * - DR3
     - Kit delay cells are zero-delay in d_cosim, so a non-overlap made in RTL has no gap.
     - major
     - The sequencer is synchronous; the gap is made at transistor level by a loop-free
       break-before-make stage (RC delays in ``spice/drivers.spice``, kit gates in
       ``rtl/nonoverlap.sv``), with early copies for the bottom-plate switches.
     - gap bench at every corner, held by the project's row ``switch_gap`` (at least 2 ns).
   * - DR4
     - Input and join switches near mid-rail are off at ss_cold with short devices.
     - critical
     - Transmission gates whose L = 0.5u PMOS, on the kit's reverse short-channel dip, carries
       mid-rail. Their NMOS is L = 0.13u, for the least leakage into the input plates at 105 C,
       so the gates reach 31 kohm at ss_cold.
     - switches bench, row ``switch_resistance`` at ss_cold; settle bench.
   * - DR5
     - The SC CMFB had no bias reference, so VCMO had no equilibrium inside the output window.
     - critical
     - Reference capacitors refreshed to VDD - vcmfb and VSS - vcmfb and joined, so they hold
       VDD/2 - vcmfb; vcmfb is a replica of the OTA sinks in the bias block.
     - startup bench (row ``startup``); loop bench checks VCMO before it measures.
   * - DR6
     - In phi2 the virtual grounds and the CMFB node have no DC path, so an AC analysis lands on a
       false operating point.
     - major
     - The loop bench ties each charge-holding node through 1e15 H to its switched level, breaks
       the loop between the OTA and its load (the core gives the OTA outputs their own ports) and
       checks VCMI within 5 mV and VCMO within 10 mV before it measures.
     - loop bench (rows ``phase_margin``, ``cm_phase_margin``).
   * - DR7
     - Noise drawn only at the sample and the comparator makes the model read about 53.5 dB.
     - major
     - The model must draw seeded noise at every sample, reset, precharge, share, transfer and
       strobe.
     - model bench at every corner: the model draws seeded noise at the sample, the C_OUT reset,
       the precharge, every share and transfer (kT/C from the extracted core's capacitors) and
       every strobe (OTA and comparator .noise), prints each term in LSB rms beside ``sndr_db``,
       and ``noise_total_lsb`` from the difference of its noisy and noiseless runs (row ``sndr``;
       figures in the README).
   * - DR8
     - Share-switch charge left on C_DAC is a ratio error per share.
     - major
     - Small share switch (0.3u/0.13u), C_DAC's far plate and C_IN's bottom plate opened first.
     - convert bench (rows ``function_tt``, ``code_error``). The model carries the injection as a
       ratio term for each share, the halving deck's step over the hold deck's capacitive one
       (``injection_max_pct``, model bench).
   * - DR9
     - The synthesised sequencer on transistors is the longest run.
     - minor
     - The power bench is a command: one converter conversion, then the sequencer alone on kit
       transistor cells over one conversion.
     - power bench (rows ``power``, ``power_stretch``); run times in the README.
   * - DR10
     - Common-mode charge on C_IN would kick the VCMI divider by 20 to 80 mV.
     - minor
     - Confirmed at 84 mV in the first converter run; fixed by joined-plate sampling (R3-1).
       VCMI has 4 pF of decoupling.
     - convert and startup benches print ``vcmi_excursion_mv``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Flipping the choppers before each strobe moves the decision level by up to four OTA
       offsets (1.2 LSB at 0.6 mV, a missing code).
     - critical
     - No chopping. The OTA is auto-zeroed once per conversion and the strobes see one fixed
       configuration.
     - transfer bench (``hold_offset_mv``, ``transfer_error_mv``).
   * - R2-2
     - C_IN keeps the OTA offset after each phi2 and shares it into C_DAC, which chopping does
       not cancel (3.3 LSB at 3 sigma).
     - critical
     - The auto-zeroed OTA leaves tens of uV on C_IN. The model must keep the voltage left on
       C_IN after each transfer.
     - transfer bench row ``transfer_error``: 0.041 mV at tt and 0.031 mV at ss_cold, 20 samples
       each, once the CMFB sets stopped swapping during the auto-zero. The model carries the
       voltage that each transfer leaves on C_IN (OTA offset and output over the loop gain) into
       the next share (``rtl/vistrel_model.sv``).
   * - R2-3
     - A model that alternates the pedestal, which does not alternate in the circuit, lets SNDR
       pass wrongly; the converter offset alone cannot size the pedestal.
     - major
     - The transfer bench measures the held error and the error per transfer, and the offset
       bench splits the converter offset into the integrator's error and the comparator's
       threshold. The model must take separate OTA and pedestal terms, neither alternating.
     - offset and transfer benches; the model takes ``ota_offset`` and ``pedestal`` from the
       transfer deck as separate terms, added with the same sign on straight and crossed
       transfers (model and agree benches).

Changes made while building
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Sampling against VCMI pushes C_IN times the input common mode less VCMI (0.5 pC a
       conversion) into the VCMI divider: 84 mV of excursion and a 13 mV shift were simulated.
     - major
     - The bottom plates of C_INP and C_INN are joined while sampling (early-opening
       transmission gate), so only differential charge is sampled.
     - convert and startup benches (``vcmi_excursion_mv``).
   * - R3-2
     - Parasitics of the input, join and clear gates on C_IN's input plate left the share ratio
       1 % low, a gain error of about 1.4 % in the first converter run.
     - major
     - Equal dummy devices, off, on each C_DAC top plate. They leaked at 105 C (FL7) and were
       replaced by a MIM trim on each C_DAC, sized from the extracted core. The trim balanced one
       corner only and is gone: the top plate is now a twin of the input plate in capacitance
       (DC1, SC3).
     - halving bench (row ``halving_error``); convert bench.
   * - R3-3
     - Auto-zero cannot pull the outputs back from a large previous residue in time: 0.59 mV of
       offset after a conversion that ended at 0.37 V differential.
     - minor
     - The outputs are shorted in cycle 0, before the auto-zero in cycles 1 and 2.
     - convert bench after the over-range runs recorded in ``doc/runs/overrange.txt``.
   * - R3-4
     - A delay chain of kit cells for a 2 ns gap at ff_hot took 1152 transistors and most of a
       conversion's CPU time (12 minutes a conversion for the drivers alone).
     - minor
     - RC delays of kit rhigh and cap_cmim in the drivers, with the kit gates in
       ``rtl/nonoverlap.sv``: 46 cells, about a sixth of the CPU time.
     - gap bench at every corner.
   * - R3-5
     - The loop cannot be broken inside the core from a bench.
     - minor
     - The core gives the OTA outputs ports of their own, joined to ``outp`` and ``outn`` in the
       top level.
     - loop bench.

Review of the first converter
-----------------------------

The first transistor-level converter was run again at every corner, at crossings of process,
supply and temperature and under mismatch. Its findings are below. The ones still open are listed
in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FL1
     - The switches bench did not parse, so ``switch_resistance`` had no value at ss_cold.
     - major
     - The bench gives each copy every port and also measures the bottom-plate join.
     - switches bench at ss_cold (``signoff sim`` at commit c0c1b19, schematic): 72.4 kohm, the
       share switch at 0.45 V.
   * - FL2
     - Three of 40 mismatch samples of the offset bench stop with "timestep too small" at a
       comparator strobe.
     - major
     - The offset bench no longer strobes every 50 ns with the preamplifier left on. The offset
       bench strobes once per preamplifier enable through the sequencer, and the held residue
       and the empty transfer moved to the transfer bench, which strobes once. Every one of 20
       samples of both ran at tt and at ss_cold. The stop itself needs the strobe request edge
       and depends on the step history; its cause inside ngspice is not found.
     - rows ``offset`` and ``transfer_error``; pending ``strobe_stops``.
   * - FL3
     - Endpoint gain up to 1.026 (ff_hot; convert bench on the schematic, ``make corners`` at
       commit c0c1b19), so the full scale is narrower than +/-0.5 V.
     - major
     - Leakage was cut (FL7) and the share ratio balanced with a MIM trim, which left 1.0044 at
       tt and 1.0087 at ff_hot. VREFP and VREFN went to 0.255 V apart, which gave 0.987 at tt
       and ff_hot (convert bench, ``signoff sim``, schematic), and to 0.26 V apart for the drawn
       core, whose plate wiring takes about 2 % of each step.
     - convert bench, the project's row ``endpoint_gain`` (at most 1) at every corner.
   * - FL4
     - The README had placeholders for its tables.
     - minor
     - Both tables are filled from named runs.
     - README.
   * - FL5
     - Bench preambles repeated, times typed as numbers, switch phase names not decoded.
     - minor
     - Shared includes in ``benches/fixtures/`` (supply, references and bias; clock and input;
       code read-out; VCMI excursion), every time derived from ``t0`` and ``cycle``, and the
       switch phases tabulated in ``doc/switch_phases.rst``.
     - reading the benches.
   * - FL6
     - At ff_hot the OTA sinks sit below vdsat and the loop gain at 100 Hz falls to 61.4 dB
       (loop bench on the schematic, ``signoff sim`` at commit c0c1b19).
     - major
     - The bias block makes vbnc with a follower (a resistor drop plus a term that rises with
       temperature) and no longer cascodes the PMOS diode; the NMOS cascodes were doubled for the
       booster's headroom. Smallest margin 91, 77 and 84 mV at tt, ss_cold and ff_hot, A0 at
       1 kHz 72.2 dB or more (headroom bench, schematic). The loop gain at 100 Hz that stayed low
       at ff_hot came from the CMFB switches (DC3).
     - headroom bench, the project's row ``device_margin`` (at least 50 mV) at every corner;
       loop bench at ff_hot for the 100 Hz loop gain.
   * - FL7
     - The share and input plates leak about 0.58 nA differential at ff_hot, mostly through the
       PMOS share-node dummies.
     - major
     - The dummies were replaced by a MIM trim on each C_DAC (since removed, DC1), the precharge, clear and VCMI gates
       use L = 0.13u NMOS, and so do the input and join gates, whose L = 0.5u PMOS carries
       mid-rail. On the extracted core at 0d4e738 the held C_DAC leaks 3.4 pA and the input
       plates -70.9 pA at ff_hot, and -35.8 pA once the join gate is gone, with 4.0 pA on the
       held C_DAC (``doc/runs/hold.txt``, e7f3281). The input plates stay above the budget's 10 pA after three attempts, because
       the off input PMOS leaks by GIDL; see ``doc/failures.rst``.
     - hold bench at every corner, the project's rows ``hold_leakage`` and
       ``input_plate_leakage`` (pending, out of reach).
   * - FL8
     - The offset bench does not measure offset from codes in the real frame.
     - major
     - The offset bench converts zero input at 0.55 V common mode with the sequencer and reads
       the offset from the code and the residue left on C_OUT, to about +/-0.5 LSB. Bisection
       over conversions does not fit the CI time.
     - row ``offset``: 5.47 mV at tt and 6.57 mV at ss_cold with the schematic core (20 samples
       each, ``doc/runs/mismatch.txt``). No run of the extracted core is recorded there; its
       figures come from the recorded sign-off run in the README. Pending
       ``offset_resolution``.
   * - FL9
     - The startup bench reads 0 us for an output that never settles.
     - major
     - The settled level is the mean over the last conversion against VDD/2, and a level more
       than 50 mV off counts as never settled (the whole run). With the bias current held at zero
       the bench printed 62 us and -115.5 mV (a copy of the deck, not committed).
     - startup bench, rows ``startup`` and the project's ``startup_level`` (+/-10 mV), met at
       every corner on the extracted core.
   * - FL10
     - Every bench uses an ideal supply.
     - minor
     - Every transient and AC bench feeds the supply through 1 ohm and 1 nH with 300 pF of
       decoupling at the pins (``benches/fixtures/supply.inc`` and ``bias_dc.inc``). With one
       strobe per preamplifier enable, all 20 mismatch samples of the offset bench at tt ran to
       the end behind it (1.58 mV, ``signoff sim`` on the core before the output balancing). The
       switches bench keeps an ideal VDD source, because it is a DC bench of the switches alone,
       whose currents would drop under a microvolt across the pin's 1 ohm.
     - every bench but the switches bench; offset bench at tt and ss_cold in CI.

Review of the drawn core
------------------------

The converter with the extracted core was read and run again: the whole CI in a clean clone, a
transient of precharge and eight shares on the extracted core at three corners, with and without
single extracted couplings, the hold, share, loop and headroom benches, and the offset deck at two
tolerances. A later check of the fix for DC1 gave SC1 to SC3. Figures below are from
``signoff sim`` on the extracted core unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DC1
     - A transient of precharge and eight shares halves each step by 0.4988 to 0.4972 (ss_cold
       to ff_hot, extracted core with the trim), while the small-signal share bench reads
       balanced. Two wiring couplings cause it: tp to ap, whose charge is lost each time ap is
       reset to VCMI while tp holds, and ap to an, which counts twice in a differential share.
       The MIM trim balanced one corner only, and a halving of 0.4972 with 3 sigma capacitor
       mismatch gives an estimated SNDR of 48.9 dB.
     - critical
     - The input is transferred through the avc gates and the join gate is gone, the tp and ap
       stubs are routed apart with a vss shield between them, tp and ap carry the same off
       devices, and the trim is deleted. A transient halving bench on the extracted core judges
       the first shares against 0.5 within 0.1 % at every corner, and the model takes its
       halving from it.
     - halving bench, the project's row ``halving_error``: 0.0095, 0.0031 and 0.034 % at tt,
       ss_cold and ff_hot, at most 0.031 % at the seven crossings (``doc/runs/halving.txt``);
       convert bench, code error 0.37, 0.37 and 0.54 LSB (``doc/runs/corners.txt``), the same
       codes at input common modes of 0.45 and 0.65 V (``doc/runs/crossings.txt``). The model
       takes its step ratios from the halving deck at each corner (row ``sndr``).
   * - DC2
     - CI takes about 67 minutes on 8 cores against its 30 minute aim, and every deck runs gear
       with reltol=1e-4. At reltol=1e-3 the offset deck takes half the CPU time with the same
       codes and residues within 10 uV.
     - major
     - reltol=1e-3 in the decks whose rows work at the LSB level (convert, offset, startup, gap,
       overrange, the converter part of power), set by each deck and printed; 1e-4 stays where a
       row works at the microvolt level (settle, transfer, hold) and where transistor flops run
       (the sequencer part of power). The offset deck stops once its code has loaded.
     - A/B of the offset deck at tt (``doc/runs/reltol_offset.txt``: same code, residues within
       15.4 uV, 59 % of the CPU time); CPU of each bench (``doc/runs/bench_cpu.txt``). The convert,
       offset and startup decks and the converter part of power raise ngspice's charge floor to
       0.03 pC, about 15 % fewer iterations with the same convert codes (``doc/runs/chgtol.txt``).
       ``.ci/run`` in 26.8 minutes of wall time and 182.2 CPU-minutes at 34e60a1, under the
       project's bound of 200 (211.1 at eb13337). With the model, agree, logic and flow benches it
       took 29.7 minutes and 217.7 CPU-minutes at 40dbacc, over the bound (pending ``ci_time``).
   * - DC3
     - The loop gain at 100 Hz fell from 71.2 dB at tt to 62.1 dB at ff_hot. The cause is the
       CMFB's off switches with 0.66 V across them at 105 C (set A output gates, set B refresh
       switches), not the held nodes that the pending list blamed.
     - major
     - Every NMOS between an output and a rail-held node is a T-switch whose middle node an NMOS
       on the other phase pulls up, the PMOS refresh switches are 0.15u by 1u, and the
       output-side NMOS are short, because a long on gate draws tunnelling current. The loop
       bench on the extracted core (``signoff sim`` at b594edf) reads 71.34 dB at tt and 68.83 dB at ff_hot, with phase
       margins of 90.7 and 88.6 deg and common-mode margins of 85.2 and 85.5 deg.
     - loop bench at tt and ff_hot (rows ``phase_margin``, ``cm_phase_margin``).
   * - DC4
     - C_OUT is not common-centroid: every C_OUTP unit lies left of the axis and every C_OUTN
       unit right of it, so a gradient unbalances the two integrator gains. C_IN and C_DAC are
       ABBA in one direction only.
     - major
     - C_OUTP and C_OUTN units interleaved common-centroid about the array's centre.
     - layout picture (``doc/layout.png``); columns P N P N N P N P; vgp and vgn to the outputs
       agree within 0.13 fF (``scripts/coupling.py`` on the extraction of ``signoff run
       signoff/core.toml`` at 34e60a1, ``doc/runs/signoff-core.txt``).
   * - DC5
     - About 70 % of the core is routing channels and spines, and the plate wiring (45 to 64 fF a
       plate) is what moves the halving. Switches at the column exits and the OTA beside the
       array would roughly halve the area and keep each plate under 15 fF.
     - minor
     - Left until the specification's rows stand; the core then gets switches at the column
       exits and the OTA and CMFB beside the array.
     - core area in the README.
   * - DC6
     - The startup bench printed 0 us at ss with bcs passives, because the output settled during
       the supply ramp and the bench looks only from t0.
     - major
     - Start-up time is counted from the start of the supply ramp, so a real start never reads 0.
     - startup bench (row ``startup``): 6.8, 5.2 and 7.6 us at tt, ss_cold and ff_hot, and
       2.8 us at ss with bcs passives, where it read 0 (``doc/runs/startup.txt``).
   * - DC7
     - The README's results cite a CI rehearsal that is not recorded, seven figures disagree
       between the README, the pending list and this review, FL10 is called done while the
       switches bench still uses an ideal supply, and several rows' descriptions say schematic
       where the core is extracted.
     - major
     - ``make check`` keeps each run's printed summary, ``make record-signoff`` saves it with the
       spec table and values into ``doc/runs`` under the commit whose files the run read, and
       ``make results`` writes the README's results table from that record with a note naming
       it. The figures here, in ``doc/failures.rst`` and in ``signoff/pending`` now name their
       runs, and FL10 states the switches bench's ideal source.
     - ``doc/runs/signoff-*.txt``; ``tests/test_results.py`` under ``make check``; README.
   * - DC8
     - ``scripts/coupling.py`` picks its worst value in a way that its tests check in one order
       only, and no test gives it a garbled deck.
     - minor
     - Tests with unequal values in both orders, so that dropping ``abs()`` or ``max()`` fails one,
       and garbled and truncated capacitor lines that must fail.
     - ``tests/test_coupling.py`` under ``make check``.
   * - SC1
     - The capacitor array itself couples tp to ap: the TopMetal1 strips of a C_IN column and the
       C_DAC column beside it are 2.91 um apart over 28.1 um, about 1.4 fF a pair, so about
       2.8 fF of tp to ap (0.28 % a share) and 1.4 fF of ap to an remain after the stub shield.
     - critical
     - vss TopMetal1 shields between unlike columns and at the axis, which widens those gaps to at
       least 4.92 um.
     - halving bench (row ``halving_error``); the plates are 3.5 um apart with a shield between
       them, and the extracted couplings are 0.21 fF tp to ap and 0.00 fF ap to an
       (``scripts/coupling.py``).
   * - SC2
     - Share 1 cannot halve to 0.1 % against the precharge, because tp's capacitance to fixed
       nodes is charged at VREFP, half a precharge from where tp lands (0.4970 at 12 fF). It
       scales every later step alike, so it is a gain term; a single halving fitted over shares
       1 to 5 would put about a code of error into the model.
     - major
     - The halving bench judges shares 2 to 6, each against the plate voltage before it, and the
       model takes share 1's ratio as a term of its own, checked by the endpoint gain.
     - halving bench (``doc/runs/halving.txt``, extracted core): share 1 reads 0.4887, 0.4896 and 0.4875 at tt, ss_cold and ff_hot, and is
       printed, not judged; endpoint gain 0.983 to 0.987. The model takes share 1 as a term of
       its own (``share1_ratio``), and the agree bench compares its codes with a transistor
       conversion at each corner (row ``model_agreement``).
   * - SC3
     - Twins that copy the input gate's 4u PMOS onto tp would bring its GIDL (112 to 148 pA at
       ff_hot) onto the plate that holds charge, against the hold row's 10 pA. Equal leakage on
       both plates cancels nothing, because tp leaks over two cycles and ap over one.
     - major
     - The twins are capacitance only: NMOS with drain and source on the plate, the remaining
       junction made up in metal, and no gate-off PMOS on tp.
     - hold bench at ff_hot (row ``hold_leakage``): 4.0 pA with NMOS twins of 1.1 and 1.44 um
       and gate on vss (``doc/runs/hold.txt``).

Review after the specification stood
-------------------------------------

The whole converter was read and run again with every row of the specification built (whole CI,
the convert, settle, hold and halving decks cut or probed, the model bench and model copies, the
sequencer under mutation, the stock flow, and the records against the documents). Figures in
this table are that review's and were not rerun for it; the plan was changed for each finding,
and the findings still open stand in ``signoff/pending`` under the key named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - NB1
     - The auto-zero's held noise on the 0.5 pF auxiliary storage enters every transfer of a
       conversion and is drawn nowhere in the model; at 50 to 70 uV it would take the model's
       SNDR at ff_hot to 50.5 to 49.95 dB.
     - critical
     - Not made yet: .noise of the auto-zero circuit, referred through the gm ratio and drawn
       once a conversion.
     - Open (``model_noise``); the README's Model section and the datasheet's noise and SNDR
       rows state the omission.
   * - NB2
     - The model's noise terms do not follow the events that sample them: the strobe term is too
       large and each transfer's frozen OTA noise is drawn as bare kT/C_IN.
     - major
     - Not made yet: each term from .noise of its own configuration.
     - Open (``model_noise``).
   * - NB3
     - The model's leakage terms are half size, integrated while avc ties the plate to VCMI, and
       counted twice for C_DAC.
     - major
     - Not made yet: each plate's leakage at full differential size, only while it floats.
     - Open (``model_leakage``).
   * - NB4
     - The stretch SNDR arithmetic in the plan was wrong: 53 dB needs noise of 0.207 LSB or less,
       and larger capacitors alone cannot reach it with today's strobe term.
     - major
     - Not made yet: capacitors, auxiliary storage and OTA sized for 53 dB at ff_hot within
       30 uW after NB1 and NB2.
     - Open (``sndr_stretch``, ``stretch_sizing``).
   * - NB5
     - Model parameters come from no simulation at the corner: typed capacitances, a gain of
       exactly 0.5, a typed transfer time, and a comparator offset from a DC sweep with the
       latch in reset.
     - major
     - Not made yet: capacitances from the extracted core at the corner; the comparator
       threshold by bisection over strobes in the frame.
     - Open (``model_offset``, ``model_parameters``).
   * - NB6
     - The settle bench stretches cycles of conversion 0, right after the supply ramp, at an
       operating point the running converter never reaches.
     - major
     - Not made yet: stretch a conversion after warm-up conversions; print the common modes at
       each sample time.
     - Open (``settle_warmup``).
   * - NB7
     - The VCMI excursion at ff_hot is a start-up leftover that decays over the first
       conversions; conversion 0 after power-up converts off by about 3 LSB and VALID still
       rises for it.
     - major
     - The README and the datasheet's VALID row state that the first conversion is not valid.
       Not made yet: VALID held low in conversion 0, checked by the logic bench; VCMI printed from
       the second conversion on.
     - Open (``vcmi_excursion``, ``first_conversion``).
   * - NB8
     - CI is over the project's 200 CPU-minutes; the offset bench is about half of it and reads
       each sample only to about +/-0.5 LSB; the agree bench repeats the convert bench's
       transistor codes.
     - major
     - Not made yet: an offset bench to 0.1 LSB in a CPU-minute a sample; code error rows taken
       from the agree bench's transistor run.
     - Open (``ci_time``, ``offset_resolution``).
   * - NB9
     - input_plate_leakage is worse at negative full scale (-44.0 pA) than recorded, and about
       half of it is NMOS subthreshold, not PMOS GIDL as the pending reason says.
     - minor
     - Not made yet: both polarities measured and the worst taken; the pending reason rewritten.
     - Open (``vistrel:spec:input_plate_leakage``).
   * - NB10
     - The README's halving figure covers shares 2 to 6 without saying so; the drawn twins carry
       more junction than the schematic; XMAT's comment gives 0.7 uA where it carries 0.566 uA.
     - minor
     - Not made yet.
     - Open (``halving_docs``).
   * - NB11
     - The gap bench sees no request skew, the clr gate pair drives nothing,
       ``doc/switch_phases.rst`` lists a clrb that does not exist, and the power bench simulates
       Yosys's cells rather than the flow's netlist.
     - minor
     - Not made yet.
     - Open (``request_skew``).
   * - NB12
     - Documents drift from the records, the datasheet lacks several figures an integrator
       needs, no error budget is committed, and the README reads like a log.
     - major
     - Not made yet.
     - Open (``documents_drift``).
   * - NB13
     - The kit's antenna deck reports 8 items on the drawn core at the capacitance twins beside
       the axis; signoff runs no antenna rules on a drawn block.
     - major
     - Not made yet: twins' gates tied low locally; the project's own antenna check in
       ``make check``.
     - Open (``antenna``).
   * - NB14
     - On a fresh machine ``make datasheet`` stops with no matplotlib, and CI neither installs
       it nor draws a plot.
     - minor
     - Not made yet: .ci/run installs the plotter and draws the plots once.
     - Open (``plots_in_ci``).

Review of the plan's change after NB1 to NB12
---------------------------------------------

The plan's changed budgets, CI, benches and model were read against the specification, the
netlists and the records, with small Python models and no circuit simulation. Each finding bears
on a change not made yet, so each stays open with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PC1
     - At 2.5 times the capacitance, avc and str or crs in series with C_IN leave the input
       transfer 0.63 to 1.4 LSB off at ss_cold.
     - major
     - Transfer time constant, switches included, under 95 ns; the switches widened with C_IN.
     - Open (``stretch_sizing``).
   * - PC2
     - The plan's noise table was mis-summed; 53 dB needs the auto-zero term at 10 uV or less.
     - major
     - Sizing aims at 53 dB within 30 uW with the auxiliary storage sized explicitly.
     - Open (``stretch_sizing``).
   * - PC3
     - At the larger size the auto-zero loop's time constant leaves 5 to 7 % of the offset,
       against the transfer_error row.
     - major
     - Auxiliary gm grows with the capacitance to keep 350 ns or less.
     - Open (``stretch_sizing``).
   * - PC4
     - The plan's CI budget under-counted the offset bench's warm-up conversions.
     - major
     - CI budget built from per-conversion costs; bound stays at 200 CPU-minutes.
     - Open (``ci_time``).
   * - PC5
     - Moving the code error rows to the agree bench would leave endpoint_gain alone on the
       convert bench.
     - minor
     - The agree bench prints endpoint_gain too.
     - Open with NB8 (``ci_time``).
   * - PC6
     - The area line assumed 8.5 pF of capacitors.
     - minor
     - Area restated for the chosen size.
     - Open (``stretch_sizing``).
