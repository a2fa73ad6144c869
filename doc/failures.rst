Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures
come from schematic simulations of the block named.

OTA, CMFB and bias
------------------

Chopped OTA
   The plan chopped the OTA between transfers. Worked through the frame, flipping the choppers
   before each strobe moves the decision level by up to four OTA offsets, and C_IN keeps the
   offset after each transfer and shares it into C_DAC, where chopping does not cancel it. The
   OTA is auto-zeroed instead, once per conversion, through an NMOS auxiliary pair whose gm is
   about 1/6.5 of the main pair's. There are no choppers.

Plain NMOS cascode
   A folded cascode with plain NMOS cascodes was estimated at 55 to 62 dB, because the NMOS Early
   voltage of the kit is only 1 to 2.5 V. Gain boosters were added on the NMOS cascodes.

Weak booster
   The first booster (PMOS input at L = 0.13u, mirror at L = 1u) had a gain of about 10 and left
   A0 at 67.3 dB at tt. The booster input moved to L = 0.5u and its mirror to L = 4u.

Mirror ratios off in weak inversion
   VCMO came out 28 mV low because current per micron in weak inversion changes up to four times
   with finger width, so ratioed devices of unequal fingers did not mirror. Every ratioed device
   is now built of 1 um fingers.

Replica without headroom
   A replica of the sink made as a diode under a cascode had no headroom at ff_hot, where the sink
   Vgs is about 0.16 V. A self-cascode replica, whose middle node is vbnc, replaced it.

Gain at ff_hot
   A0 was 66.5 dB at ff_hot, with the sinks at 0.11 V Vds. The top device was widened (vbnc from
   0.12 to 0.14 V), and the sinks and replica went to L = 2u and the mirror to L = 4u: 72.5 dB.

False operating point in the loop bench
   At ff_hot the operating point of an early loop bench settled with vcmfb at -0.55 V and a
   junction forward biased. The bench now sets node hints and checks the operating point before
   it measures.

Loop gain spoiled by the test fixture
   The DC-closing inductors resonated with the auxiliary storage, and the input pair's gate
   leakage and a test switch's leakage (70 pA at ff_hot) bent the low-frequency gain. The
   inductors went to 1e15 H, A0 is read at 100 Hz and the feedback factor at the crossover.

VCMI divider current
   The divider drew 0.27 uA at ff_hot. Longer rhigh resistors bring it to 0.19 uA.

Auto-zero after a large residue
   After a conversion that ends with 0.37 V across the outputs, the weak auxiliary pair has to
   slew the outputs back within the auto-zero cycles, and the next conversion kept 0.59 mV of
   offset at tt. The outputs are now shorted in cycle 0, before the auto-zero.

Comparator
----------

NAND latch after the StrongARM
   Decisions of 1 mV stuck at the previous result, because the state-dependent gate capacitance
   of the NAND inputs unbalanced the StrongARM outputs by about 6 % (15 mV at the latch input).
   Equal isolating inverters now drive a NOR set-reset latch.

Tail fingers
   A tail of two 5 um fingers carried 7.1 uA instead of 5 uA against the 1 um bias diode, by the
   narrow-width effect. The tail has ten 1 um fingers.

Offset from the latch
   The first cut had an offset sigma of 0.80 mV: with a preamplifier gain of about 8 the latch
   added too much. Longer loads (gain 9.2) and cross-coupled pairs at L = 0.5u give 0.72 mV.

Metastable latch after the operating point
   The operating point leaves the set-reset latch metastable, drawing about 50 uA until the first
   strobe. Benches ramp every source from zero with the supply and read power only after the
   first decision.

Failed measure reused
   A ``meas`` of ``v(a,b)`` inside ``.control`` failed and kept its old value, so an early
   comparator bench printed no errors when there were some. Differences are now taken with
   ``let``, and correct decisions are counted.

Switches and frame
------------------

VCMI kicked by the input sample
   In the first whole-converter run (convert bench, tt) VCMI rose 84 mV at the start of each
   conversion and sat 13 mV high on average. Sampling against VCMI pushes C_IN times the input
   common mode less VCMI, about 0.5 pC a conversion, into a divider of 0.5 Mohm. The bottom
   plates of C_INP and C_INN are now joined while sampling, so only differential charge is
   sampled; the startup bench at tt then printed 18.5 mV of excursion.

Share ratio 1 % low
   The same run converted with a gain error of about 1.4 %, which a behavioural check matched to
   a share ratio of 0.495. The input, join and clear gates hang about 20 fF more junction on each
   C_IN input plate than the C_DAC top plate carries. Equal devices, off, now sit on each top
   plate, and the four precharge switches have one size.

Floating nodes at the operating point
   With every switch open, the C_IN and C_DAC plates, the virtual grounds and the CMFB node have
   no DC path, and the whole-converter operating point failed into ngspice's transient
   fallback. Every bench source ramps from zero with the supply, so the operating point is the
   unpowered circuit.

Sequencer and drivers
---------------------

Delay chain too costly to simulate
   A break-before-make stage of ten kit delay cells a request met the gap (2.4 ns at ff_hot) but
   held 1152 transistors, and the drivers alone took 12 CPU minutes a conversion; the first
   whole-converter run timed out after 30 minutes. Each request now drives an RC of kit rhigh and
   cap_cmim (80 kohm, 100 fF) ahead of the kit gates, 46 cells in all. The gap bench printed
   5.1 ns at tt.

Keyword names
   ``join`` is a SystemVerilog keyword and ``cell`` failed read_slang as an instance name; the
   port is ``join_req`` and the instance ``delay``.

vlnggen output
   vlnggen names its library after a ``.v`` source only and exits with 0 when Verilator fails.
   The build runs it in a scratch folder and renames the library, which fails when there is none.

Flop state at loose tolerances
   With ``vntol=1e-4 abstol=1e-10`` a transistor-level flop of the synthesised sequencer came up
   in the wrong state. Decks with transistor flops keep ``gear`` and ``reltol=1e-4``.

Benches
-------

Simulation stopped at comparator strobes
   The offset bench strobes the comparator every 50 ns while the residue ramps. With the supply
   behind 1 ohm and 100 pF, 8 of 40 mismatch samples (``make mc``, tt and ss_cold) stopped at a
   strobe with "timestep too small" at the supply node; trapezoidal integration (13 of 40),
   slower strobe edges, a sine strobe and wire estimates on the StrongARM's inner nodes did not
   cure it. With an ideal supply the failing samples ran to the end, so the benches used one
   until the offset bench strobed once per preamplifier enable. The supply pin (1 ohm, 1 nH and
   300 pF) is back in every bench, and every offset sample runs behind it.

Offset read after the first auto-zero
   The first offset bench measured the frame right after power-up, whose two auto-zero cycles
   start from empty storage capacitors, and read OTA offsets of tens of uV and per-transfer errors
   up to 0.3 mV in 20 mismatch samples at tt. The first auto-zero of the bench now lasts seven
   cycles, which reaches the value that one auto-zero per conversion converges to.

Startup read from the common-mode ripple
   The first startup bench compared each cycle's output common mode with one final value and read
   26.8 us at ff_hot, where the two CMFB capacitor sets leave about 12 mV between even and odd
   cycles. Each cycle is now compared with the same cycle of the third conversion (6.8 us).

Start-up read as zero
   At ss with bcs passives the startup bench printed 0 us, because the output common mode had
   settled before the first conversion and the bench looked only from t0 on, starting from 0. The
   time is now counted from the start of the supply ramp. Up to t0 the output is sampled every
   eighth of a cycle against the last conversion's mean, and the figure is the first sample from
   which every later one is settled, so the sample at time 0, with the supply off, never is.

Settling read against the wrong reference
   The first settle bench took each transfer's start 1.5 ns after the clock edge, inside the kick
   of the comparator's strobe and preamplifier turning off, and read 6.7 LSB at tt. From the held
   value before the edge, a normal run compared with a run of tenfold transfers still read
   0.14 LSB at tt and 0.57 LSB at ff_hot, because the longer frame also changes, by leakage, what
   C_DAC holds before the shares. Each transfer is now compared within the long run, one cycle
   into the phase against its final value less the leakage drift: 0.001 to 0.006 LSB over the
   three corners.

Common-mode probe left at 180 degrees
   The loop bench left the current-injection phase reset but the voltage-injection phase of one
   side at 180 degrees, and read a common-mode crossover of 2.5 Hz. Both sides are set to 0
   degrees before the common-mode runs.

Switches bench behind the ports
   The switches bench still instantiated the switches block with the ports it had before the
   joined bottom plates, so ngspice refused every copy and ``switch_resistance`` had no value.
   The bench now lists the port order, gives each copy all 36 ports and also measures the
   bottom-plate join. At ss_cold the share switch is the highest, 72 kohm at 0.45 V
   (``signoff sim`` at commit c0c1b19, schematic).

Share-node dummies leaked at 105 C
   The off PMOS dummies that balanced the share ratio on the C_DAC top plates leaked 0.26 and
   0.84 nA at ff_hot through their drain junctions, and the NMOS dummy and precharge gates at
   L = 0.5u leaked by subthreshold into the plate held at 0.175 V. The dummies were replaced by a
   10.6 fF cap_cmim trim on each C_DAC, the precharge gates went to L = 0.13u (a higher
   threshold), and the clear and VCMI gates of the input plates became NMOS alone at L = 0.13u,
   because their source is the VCMI node. The hold bench at ff_hot then read 0.75 pA for the
   held C_DAC, and 305 pA differential into the input plates, which stays open: the input and
   join gates need L = 0.5u NMOS to conduct at mid-rail at ss_cold (7.5 kohm), and the same low
   threshold leaks about 70 pA per um at 105 C from the plate that sits at 0.175 V after share 1.
   Halving their NMOS width for a wider PMOS would cut that by about a third at 8.8 kohm.

Input plates leak at 105 C
   After the share-node dummies went, the C_IN input plates still took 360 pA differential at
   ff_hot (hold bench, schematic core), nearly all into the plate that sits at 0.17 V after the
   first share. An off NMOS with its source on that plate leaks by subthreshold, 70 pA per um at
   L = 0.5u and 12 pA per um at L = 0.13u, and an off PMOS leaks by GIDL from its gate at VDD,
   37 pA per um into the low plate and 28 pA per um into the high one, whatever its length or
   junction area. We made three attempts, each run with the hold bench at ff_hot and the switches
   bench at ss_cold on the schematic core:

   - The input and join NMOS went from 2u by 0.5u to 1u by 0.13u and the clear NMOS to 0.5u, with
     the PMOS at 4u by 0.5u carrying mid-rail: 80.6 pA, with the input and join gates at
     31 kohm worst at ss_cold and the settle bench unchanged at ss_cold (0.0061 LSB). Doubling the
     PMOS instead gave 124 pA, because its GIDL grows with width. This sizing is kept.
   - Every NMOS on the plate at 0.5u by 0.13u (input, join, clear and VCMI gates): 61.9 pA, but
     the input and join gates reach 52 kohm and the VCMI gate 38.6 kohm in series with C_IN in
     every transfer, a pole near 4 MHz beside the 3.3 MHz unity-gain frequency. Not kept.
   - The join NMOS at 0.5u by 0.25u or 0.5u by 0.5u, which the drawn core took before its centre
     track was mended: 94.8 and 121 pA. Not kept.

   The extracted core reads 71.3 pA at ff_hot (``signoff sim`` hold). The floor of this topology
   is the PMOS GIDL: the two 4u PMOS on each plate alone give about 37 pA differential, and a PMOS
   narrow enough for 10 pA cannot pass mid-rail at ss_cold, where the L = 0.13u NMOS threshold is
   about 0.55 V. Reaching 10 pA would need the shares at a higher common mode, near VDD/2, which
   changes the architecture. The plate is exposed only while it shares, one cycle, so 71 pA moves
   the first share by about 60 uV differential, some 0.03 LSB referred to the input.

Full scale narrowed by the plate parasitics
   With the share ratio balanced, the endpoint gain was still 1.0044 at tt and 1.0087 at ff_hot
   (convert bench, schematic). The top-plate parasitics attenuate C_DAC's precharged voltage when
   the far plate moves to VCMI (0.497 V of 0.5 V in the hold bench), and the input-plate
   parasitics keep part of each share's charge when C_IN is transferred, so every step is about
   1 % short. VREFP and VREFN were moved 2.5 mV outward (0.255 V apart about VCMI).

Self-cascode vbnc at the edge of saturation
   The self-cascode master set vbnc near Ut ln(ratio), which is about one vdsat by construction,
   and at ff_hot the sink gate sat below the drain voltage that the replica needed, so the sinks,
   the replica and the PMOS reference cascode ran 8 to 13 mV below vdsat. The bias now makes vbnc
   with a follower from a resistor drop plus a term that rises with temperature, with the replica
   as its load, and the PMOS diode is no longer cascoded, because taking it at the cascode's drain
   capped both Vsd at one Vsg. Raising vbnc cut the booster pair to 56 mV at ss_cold through body
   effect on the NMOS cascodes, which were doubled to 12 um. The headroom bench reads a smallest
   margin of 91, 77 and 84 mV at tt, ss_cold and ff_hot (schematic).

Copy current off by 1.6 times
   A first uncascoded NMOS copy of the master current, L = 2u, gave 1.6 times the PMOS current
   because of its drain voltage. It was cascoded (XKP) from the master stack before it was kept.

Output coupled onto the auto-zero storage
   The first extraction of the core read 63 dB of loop gain at tt against 72.5 dB on the
   schematic. About 1.2 fF from the OTA output onto the floating auxiliary gate, against 500 fF of
   storage, acted as negative feedback through the auxiliary pair, and adjacent spines coupled
   14.6 fF between auxp and bdiodep. The storage side of the auto-zero switches now leaves away from
   the output, and nets that hold charge have vss shield tracks beside them (70.3 dB).

Join switch off the centre line
   The two sides' extracted share ratios differed by 1.4 %, because the join switch sat wholly
   left of the centre line and an ran into both halves. The first centre device of each row now
   straddles the centre line, and the sides differ by 0.004 %.

First DRC of the drawn core
   Four rules failed and were mended in the script: Metal1 area on short device stripes (taller
   via pads), LU.a in the middle of the 42 um tail device (a well tie above wide devices), NBL.b
   between two well ties at the centre line (one tie on the line), and a 0.1 um TopMetal1 sliver on
   the capacitor tabs (tabs flush with the plate).

Extracted share ratio 1.5 % low
   The extracted input plate carried about 16 fF more than the top plate, mostly wiring to its five
   switches. The C_DAC trim was resized from the share bench on the extracted core, from 2.66 um to
   3.75 um a side: 1.0004 at tt, 1.0016 at ss_cold and 0.9987 at ff_hot.

Offset bracket garbled
   The first offset deck read from codes gave comparator offsets near -489 mV, because ngspice's
   ``compose`` reads space-separated negative numbers as a subtraction and summed the nine
   residues. The residue vector is now built by indexed assignment.

Strobes every 50 ns stopped the offset bench
   With the preamplifier left on and a strobe request every 50 ns, three of 40 mismatch samples
   stopped with "timestep too small" at the first step of a strobe request edge. Cancelling that
   edge, a 1 Gohm resistor on the floating C_DAC plates, a 2 ns step limit or trtol=50 each let the
   sample finish, all by changing the step history; the node that ngspice names changes from run
   to run. The cause inside ngspice is not found. The offset bench now converts in the real frame
   with one strobe per preamplifier enable, and every sample runs.

Transfer error of the drawn core
   The extracted core adds -0.27 mV at tt in each empty transfer (transfer bench, 20 samples),
   against under 0.1 mV on the schematic, and the extracted converter reads about 1.5 LSB of
   offset and a mid-scale step about 1.7 codes short, as a constant error per transfer would give.
   The extraction shows unbalanced bottom-plate wiring: bn carries 64 fF against 52 fF on bp, and
   bn couples 3.9 fF to vgn against 1.0 fF from bp to vgp. Not mended yet; the row stays pending.

Bottom plates and virtual grounds unbalanced
   The extracted core coupled bn to vinn by 5.48 fF against 0.32 fF from bp to vinp, bn to vgn by
   3.92 fF against 1.00 fF, and both bn and vgn to vcmi by about 1.2 fF more than bp and vgp. Each
   of these pairs spans the centre line, so the channel router gave bp and vgp the bottom track
   and bn and vgn the top one, beside other neighbours, and the bottom-plate join stood left of the
   axis in both switch rows. Now bp, bn, vgp and vgn lie on adjacent tracks between vss shields,
   every stub, column and spine of either half runs as far as its twin's track, a trunk covers the
   mirror image of its twin's, the PMOS join sits right of the axis, opposite the NMOS one, the
   off-centre gates get open stubs in the mirror position, and the array has a vss tie on each
   side. The differences between mirrored couplings of bp, vgp, ap and tp to any net are now
   below 0.04 fF, apart from those to vss and vdd (below 0.16 fF each, their sums within 0.02 fF)
   and vgp against vgn to vss (0.12 fF, from the common-centroid input pair). The C_DAC trim went
   from 3.75 to 3.94 um a side to keep the share ratio at 1.0000 at tt (1.0015 at ss_cold, 0.9981
   at ff_hot). The transfer bench at tt (20 samples, extracted core) moved from a mean of
   -0.265 mV to +0.035 mV per transfer, with a sigma of 0.049 mV, so the row reads 0.18 mV
   against 0.12 mV (signoff sim, extracted core). The held residue now spans -0.20 to +0.35 mV,
   against 1.48 to 2.03 mV before.

OTA outputs routed unlike each other
   After the bottom plates were balanced, the OTA's offset after auto-zero on the extracted core
   still spread 3 to 4 times as wide as on the schematic (sigma 0.043 mV against 0.012 mV at tt,
   transfer bench, 20 samples), and the transfer row read 0.18 mV against 0.12 mV. Deleting the
   extracted capacitors on the CMFB nodes of one sample took its offset from 0.077 to 0.013 mV.
   The channel router gave outp the bottom track of each channel and outn the top one, beside
   different neighbours, and the outputs' spines ran beside the tail on one side and otap and otan
   on the other. outp coupled 4.58 fF to bottomap against 0.87 fF from outn to bottoman, outn
   6.11 fF to lowbn against 1.45 fF from outp to lowbp, and outn 7.94 fF to vbp against none from
   outp. The outputs and the fold nodes now lie side by side between vss shields, their stubs and
   spines run as far as the twin's track, and each half has one spine, mirrored about the axis.
   Every coupling of outp, otap and the CMFB switched nodes matches its mirror within 0.01 fF,
   apart from outp to vss (91.71 against 91.80 fF), and foldp against foldn to tail differ by
   0.13 fF, from the common-centroid input pair. With the trim at 3.87 um a side (share ratio
   1.0000 at tt, 1.0014 at ss_cold, 0.9981 at ff_hot) the transfer bench at tt (signoff sim,
   extracted core, 20 samples) reads an OTA offset sigma of 0.032 mV and a transfer error of
   -0.005 mV mean with a sigma of 0.034 mV, so the row is met at 0.106 mV. The core went from
   55785 to 57175 um2.

Short join NMOS shorted the input plates
   The join NMOS straddles the centre line, and at L = 0.13u or 0.18u its two pins came within
   0.6 um, so the ap and an halves of their shared track overlapped and LVS lost the device. At
   L = 0.25u the halves stood closer than the Metal3 space (M3.b). Halves that share a track now
   stop at the least Via2 endcap toward the axis, and the join NMOS is 1u by 0.13u.

Offset after auto-zero wider on the drawn core
   With both sides of the drawn core mirror images, the transfer row is met at tt (0.106 mV) and
   missed at ss_cold (0.148 mV against 0.12 mV), because the OTA's offset after the bench's first
   auto-zero spreads 1.75 times as wide as on the schematic core (sigma 0.046 against 0.026 mV,
   20 samples, ``signoff sim`` transfer at ss_cold). In ss_cold sample 8 the offset was -0.080 mV
   with the auto-zero ending at the cycle edge, -0.107 mV a quarter cycle earlier and -0.147 mV
   half a cycle earlier, and it stayed at -0.089 mV when the CMFB ran ten more cycles before the
   auto-zero, so the CMFB's common-mode settling is not the cause. Not mended yet.

Steps short of binary on the drawn core
   With the C_DAC trim at 3.87 um, where the share bench read a ratio of 1.0000, the converter on
   the extracted core read 2.33 LSB of code error at tt and 2.50 LSB at ff_hot (convert bench),
   with the codes each side of mid-scale about 2.5 codes too close. The offset bench's residues
   showed each step at 0.497 of the one before. An ideal supply and the former input, join and
   clear gates each gave the same six codes, so neither was the cause. Trims of 4.05, 4.3, 4.9 and
   5.4 um gave 0.86, 1.13, 1.10 and 0.97 LSB at tt, and 4.9 um halves each step exactly (0.5000),
   but its trim tab fails TM1.a. The trim is 4.3 um (step ratio 0.4985), which converts with
   1.13, 0.53 and 1.66 LSB at tt, ss_cold and ff_hot (``signoff sim`` convert, extracted core).
