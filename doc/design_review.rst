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
       (rows ``offset`` and ``transfer_error``). The model's SNDR run with the measured
       per-transfer error is not built yet.
   * - DR2
     - After the joined-plate transfer each C_IN still held the input common mode less VCMI, so
       the share-1 node rose to about 0.5 V, where the NMOS share switch is off at ss_cold.
     - major
     - The bottom plates are now joined while sampling (R3-1), so C_IN carries no common-mode
       charge after the transfer. The CLEAR cycle is kept and shorts each C_IN before share 1.
     - settle bench at input common modes of 0.45 and 0.65 V (row ``settling``). The convert
       bench at the two common-mode limits has not been run.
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
     - Covered only once the model exists; it is not built yet.
   * - DR8
     - Share-switch charge left on C_DAC is a ratio error per share.
     - major
     - Small share switch (0.3u/0.13u), C_DAC's far plate and C_IN's bottom plate opened first.
     - convert bench (rows ``function_tt``, ``code_error``). The model's share-injection term is
       covered only once the model exists.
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
     - transfer bench row ``transfer_error``; the model term is not built yet.
   * - R2-3
     - A model that alternates the pedestal, which does not alternate in the circuit, lets SNDR
       pass wrongly; the converter offset alone cannot size the pedestal.
     - major
     - The transfer bench measures the held error and the error per transfer, and the offset
       bench splits the converter offset into the integrator's error and the comparator's
       threshold. The model must take separate OTA and pedestal terms, neither alternating.
     - offset and transfer benches; the model is not built yet.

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
       replaced by a MIM trim on each C_DAC, sized from the extracted core.
     - share bench of ``signoff/core.toml`` on the extracted core; convert bench.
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
       tt and 1.0087 at ff_hot. VREFP and VREFN are now 0.255 V apart, which gives 0.987 at tt
       and ff_hot (convert bench, ``signoff sim``, schematic).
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
       1 kHz 72.2 dB or more (headroom bench, schematic). The loop gain at 100 Hz at ff_hot stays
       low in the core and is not explained yet.
     - headroom bench, the project's row ``device_margin`` (at least 50 mV) at every corner;
       pending ``ota_headroom`` for the 100 Hz loop gain.
   * - FL7
     - The share and input plates leak about 0.58 nA differential at ff_hot, mostly through the
       PMOS share-node dummies.
     - major
     - The dummies are replaced by a MIM trim on each C_DAC, the precharge, clear and VCMI gates
       use L = 0.13u NMOS, and so do the input and join gates, whose L = 0.5u PMOS carries
       mid-rail. On the extracted core the held C_DAC leaks 3.0 pA and the input plates 71.3 pA
       at ff_hot. The input plates stay above the budget's 10 pA after three attempts, because
       the off PMOS leak by GIDL; see doc/failures.rst.
     - hold bench at every corner, the project's rows ``hold_leakage`` and
       ``input_plate_leakage`` (pending, out of reach).
   * - FL8
     - The offset bench does not measure offset from codes in the real frame.
     - major
     - The offset bench converts zero input at 0.55 V common mode with the sequencer and reads
       the offset from the code and the residue left on C_OUT, to about +/-0.5 LSB. Bisection
       over conversions does not fit the CI time.
     - row ``offset``: 5.47 mV at tt and 6.57 mV at ss_cold with the schematic core (20 samples
       each), 1.56 mV at tt with the extracted core (20 samples; ``make mc`` stopped at ss_cold
       after 10 samples, which gave 1.42 mV); pending ``offset_resolution``.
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
     - Every bench feeds the supply through 1 ohm and 1 nH with 300 pF of decoupling at the pins
       (``benches/fixtures/supply.inc`` and ``bias_dc.inc``). With one strobe per preamplifier
       enable, all 20 mismatch samples of the offset bench at tt ran to the end behind it
       (1.58 mV, ``signoff sim`` on the core before the output balancing).
     - every bench; offset bench at tt and ss_cold in CI.
