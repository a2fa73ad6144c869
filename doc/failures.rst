Design failures
===============

Each entry is a failure met while the converter was built, with its cause and the fix. Figures
come from schematic simulations of the block named unless an entry says otherwise.

OTA, CMFB and bias
------------------

Chopped OTA
   Flipping choppers before each strobe moves the decision level by up to four OTA offsets, and
   C_IN carries the offset into the next share, where chopping does not cancel it. The OTA is
   auto-zeroed once per conversion through an NMOS auxiliary pair instead (gm about 1/6.5).

Plain NMOS cascode
   The kit's NMOS Early voltage of 1 to 2.5 V left a plain folded cascode at 55 to 62 dB. The NMOS
   cascodes have gain boosters.

Weak booster
   A booster at L = 0.13u with a 1u mirror had a gain of about 10 (A0 67.3 dB at tt). Its input
   went to L = 0.5u and its mirror to L = 4u.

Mirror ratios off in weak inversion
   VCMO was 28 mV low, because current per micron in weak inversion changes up to four times with
   finger width. Every ratioed device is built of 1 um fingers.

Replica without headroom
   A diode replica of the sink under a cascode had no headroom at ff_hot (sink Vgs about 0.16 V).
   A self-cascode replica, whose middle node is vbnc, replaced it.

Gain at ff_hot
   A0 was 66.5 dB at ff_hot with the sinks at 0.11 V Vds. A wider top device (vbnc 0.12 to
   0.14 V) and L = 2u sinks and replica with an L = 4u mirror gave 72.5 dB.

False operating point in the loop bench
   An early loop bench settled at ff_hot with vcmfb at -0.55 V and a junction forward biased. The
   bench sets node hints and checks the operating point before it measures.

Loop gain spoiled by the test fixture
   The DC-closing inductors resonated with the auxiliary storage, and gate and test-switch leakage
   (70 pA at ff_hot) bent the low-frequency gain. The inductors are 1e15 H, the gain is read at
   100 Hz and the feedback factor at the crossover.

VCMI divider current
   The divider drew 0.27 uA at ff_hot. Longer rhigh resistors bring it to 0.19 uA.

Auto-zero after a large residue
   After a conversion that ends 0.37 V apart, the weak auxiliary pair could not slew the outputs
   back in time, and 0.59 mV of offset stayed at tt. The outputs are shorted in cycle 0, before
   the auto-zero.

Self-cascode vbnc at the edge of saturation
   The self-cascode set vbnc near one vdsat, so at ff_hot the sinks, the replica and the PMOS
   reference cascode ran 8 to 13 mV below vdsat. vbnc now comes from a follower (a resistor drop
   plus a term that rises with temperature), the PMOS diode is not cascoded, and the NMOS cascodes
   were doubled to 12 um for the booster's headroom. Smallest margin 91, 77 and 84 mV at tt,
   ss_cold and ff_hot (headroom bench).

Copy current off by 1.6 times
   An uncascoded L = 2u NMOS copy of the master current gave 1.6 times the PMOS current through
   its drain voltage. It is cascoded (XKP) from the master stack.

CMFB switches leaked onto the outputs at 105 C
   On the extracted core the loop gain at 100 Hz fell from 71.2 dB at tt to 62.1 dB at ff_hot. In
   each phase the other set's off switches hold 0.66 V between an output and a rail-held node, and
   an NMOS there with 0 V of Vgs (XMA9, XMB2) leaked 1 to 7 nS by subthreshold conduction, a short
   PMOS (XMB1) 2 nS. Every such NMOS became a T-switch whose middle node an NMOS on the other phase
   pulls up, the PMOS refresh switches went to 0.15u by 1u, and the output-side NMOS to
   L = 0.13u, since an on 0.5u by 0.5u NMOS draws 0.26 nS of gate tunnelling current from its
   channel. Loop bench, extracted core: 71.34, 71.34 and 68.83 dB at tt, ss_cold and ff_hot, and
   deleting the remaining off CMFB switches at ff_hot now gains 0.05 dB. At ff, 1.08 V and 105 C
   it reads 66.98 dB, also not from the CMFB (67.02 dB without those switches). The core grew
   from 53,806 to 60,798 um2.

Comparator
----------

NAND latch after the StrongARM
   Decisions of 1 mV stuck at the previous result, because the NAND inputs' state-dependent
   capacitance unbalanced the StrongARM outputs by about 6 %. Equal inverters drive a NOR latch.

Tail fingers
   A tail of two 5 um fingers carried 7.1 uA instead of 5 uA against the 1 um bias diode (narrow
   width effect). The tail has ten 1 um fingers.

Offset from the latch
   With a preamplifier gain of about 8 the latch added too much offset (sigma 0.80 mV). Longer
   loads (gain 9.2) and L = 0.5u cross-coupled pairs give 0.72 mV.

Metastable latch after the operating point
   The operating point leaves the latch metastable at about 50 uA until the first strobe. Sources
   ramp from zero with the supply and power is read after the first decision.

Failed measure reused
   A failed ``meas`` of ``v(a,b)`` kept its old value, so a comparator bench printed no errors.
   Differences are taken with ``let`` and correct decisions are counted.

Switches and frame
------------------

VCMI kicked by the input sample
   Sampling against VCMI pushed about 0.5 pC a conversion into the VCMI divider: 84 mV of kick and
   13 mV of shift at tt. The bottom plates of C_INP and C_INN are joined while sampling, so only
   differential charge is sampled (18.5 mV of excursion in the startup bench at tt).

Share ratio 1 % low
   The input, join and clear gates put about 20 fF more junction on each C_IN input plate than on
   the C_DAC top plate, and the first converter read a gain error of 1.4 %. Equal off devices were
   put on each top plate, later replaced (see the share-node dummies).

Floating nodes at the operating point
   With every switch open the plates, virtual grounds and CMFB node have no DC path, and the
   converter's operating point fell back to a transient. Every source ramps from zero with the
   supply, so the operating point is the unpowered circuit.

Share-node dummies leaked at 105 C
   The off PMOS dummies on the C_DAC top plates leaked 0.26 and 0.84 nA at ff_hot through their
   junctions, and L = 0.5u NMOS gates leaked into the plate at 0.175 V. A cap_cmim trim replaced
   the dummies and every NMOS on the plates went to L = 0.13u: 0.75 pA on the held C_DAC and
   305 pA differential into the input plates (hold bench, ff_hot).

Input plates leak at 105 C
   The input plates took 360 pA differential at ff_hot, nearly all into the plate at 0.17 V after
   share 1. An off NMOS leaks 70 pA per um at L = 0.5u and 12 pA per um at L = 0.13u, and an off
   PMOS leaks by GIDL, 37 pA per um into the low plate and 28 pA per um into the high one. Three
   attempts (hold bench at ff_hot, switches bench at ss_cold, schematic core):

   - input and join NMOS 1u by 0.13u, clear 0.5u, PMOS 4u by 0.5u: 80.6 pA, gates 31 kohm at
     ss_cold. Kept. A doubled PMOS gave 124 pA.
   - every NMOS on the plate 0.5u by 0.13u: 61.9 pA, but 52 kohm in the input gates and 38.6 kohm
     in the VCMI gate, a pole near 4 MHz. Not kept.
   - join NMOS at 0.5u by 0.25u or 0.5u: 94.8 and 121 pA. Not kept.

   The extracted core read -70.9 pA at 0d4e738 and, with the join gate removed, -36.5 pA at
   b594edf (``signoff sim`` hold at ff_hot). The 4u input PMOS alone gives about that, and a PMOS
   narrow enough for 10 pA cannot pass mid-rail at ss_cold, so 10 pA needs the shares near VDD/2.
   The plate is exposed for one share cycle only: 71 pA moved the first share by about 60 uV, some
   0.03 LSB at the input.

Full scale narrowed by the plate parasitics
   With the share ratio balanced the endpoint gain was still 1.0044 at tt and 1.0087 at ff_hot,
   because the plate parasitics make every step about 1 % short. VREFP and VREFN went to 0.255 V
   apart, and for the drawn core, whose plate wiring takes about 2 % of each step, to 0.26 V apart
   (4 % above 0.25 V). The project's ``endpoint_gain`` row (at most 1) holds the full scale.

Join switch off the centre line
   The sides' extracted share ratios differed by 1.4 %, because the join switch sat left of the
   axis and an ran into both halves. The first centre device of each row straddles the axis
   (0.004 %).

Short join NMOS shorted the input plates
   At L = 0.13u the centre join NMOS brought its pins within 0.6 um, the ap and an halves of a
   shared track overlapped and LVS lost it; at 0.25u they broke M3.b. Halves that share a track
   stop at the least Via2 endcap toward the axis.

Steps short of binary on the drawn core
   With the 3.87 um trim, which the share bench called balanced, the extracted converter read
   2.33 LSB at tt and 2.50 LSB at ff_hot, each step 0.497 of the one before. Trims of 4.05 to
   5.4 um gave 0.86 to 1.13 LSB at tt (4.9 um halves exactly but fails TM1.a), and 4.3 um gave
   1.13, 0.53 and 1.66 LSB. The review of the drawn core found the cause in two wiring couplings
   (tp to ap, which a reset plate loses every cycle, and ap to an), so the join gate and the trim
   were removed (739b876); shields between unlike columns and a transient halving row follow
   (design review DC1, SC1 to SC3).

Sequencer and drivers
---------------------

Delay chain too costly to simulate
   Ten kit delay cells a request met the gap but held 1152 transistors (12 CPU minutes a
   conversion). Each request drives an RC of kit rhigh and cap_cmim (80 kohm, 100 fF) ahead of the
   kit gates, 46 cells in all (5.1 ns gap at tt).

Keyword names
   ``join`` is a SystemVerilog keyword and ``cell`` failed read_slang as an instance name. The
   port is ``join_req`` and the instance ``delay``.

vlnggen output
   vlnggen names its library after a ``.v`` source only and exits with 0 when Verilator fails. It
   runs in a scratch folder and the build renames the library, which fails when there is none.

Flop state at loose tolerances
   With ``vntol=1e-4 abstol=1e-10`` a transistor-level flop came up in the wrong state. Decks with
   transistor flops keep ``gear`` and ``reltol=1e-4``.

Strobe gate left untimed
   Synthesis maps ``strobe`` (pre and not clk) onto an sg13g2_nor2b_1, on which OpenSTA infers no
   clock-gating check, so neither the flow nor a plain timing run checked that pre changes only
   while clk is high. The flow's timing script puts data checks on the gate's two pins. They first
   read -400.5 ns of setup slack, because a data check is a zero-cycle check and paired the
   launch of pre with the falling edge before it. Multicycles of 1 (setup) and -1 (hold) pair it
   with the falling edge after it and with the rising edge that launched it, and the hold margin
   at the gate is 0.17 ns at the fast corner with the 5 % derate.

Benches
-------

Simulation stopped at comparator strobes
   With a strobe every 50 ns and the supply behind 1 ohm and 100 pF, 8 of 40 offset samples
   stopped with "timestep too small"; trapezoidal integration, slower or sine strobes and wire
   estimates did not cure it, and an ideal supply did. Once the offset bench strobed once per
   preamplifier enable, the supply pin (1 ohm, 1 nH, 300 pF) went back into every transient and
   AC bench. The switches bench keeps an ideal source, because it is a DC bench of the switches
   alone.

Strobes every 50 ns stopped the offset bench
   With the preamplifier on and a strobe every 50 ns, 3 of 40 samples stopped at a strobe request
   edge. Cancelling the edge, 1 Gohm on the floating plates, a 2 ns step limit or trtol=50 each
   let a sample finish by changing the step history. The cause inside ngspice is not found; the
   offset bench converts in the real frame with one strobe per enable.

Offset read after the first auto-zero
   Right after power-up the two auto-zero cycles start from empty storage, and 20 samples at tt
   read per-transfer errors up to 0.3 mV. The bench's first auto-zero lasts seven cycles.

Offset bracket garbled
   ngspice's ``compose`` read space-separated negative residues as a subtraction, so offsets near
   -489 mV came out. The residue vector is built by indexed assignment.

Startup read from the common-mode ripple
   Comparing each cycle with one final value read 26.8 us at ff_hot, because the two CMFB sets
   leave about 12 mV between even and odd cycles. Each cycle is compared with the same cycle of
   the third conversion (6.8 us).

Start-up read as zero
   At ss with bcs passives the startup bench printed 0 us, because the output common mode settled
   before the first conversion and the bench looked only from t0. The time is now counted from the
   start of the supply ramp, sampled every eighth of a cycle up to t0, so a real start never reads 0.

Transfer deck at the looser tolerance
   With reltol=1e-3, which halves the CPU time of the other converter decks, 5 of 20 transfer
   samples at ss_cold stopped with "timestep too small" at the supply pin when the requests started
   at t0 (``signoff sim``, extracted core). The transfer deck keeps 1e-4, where all 40 run, as its
   row works at the microvolt level anyway.

Charge floor raised to 0.1 pC
   Raising ngspice's charge floor (chgtol) from 0.01 to 0.1 pC took 42 % of the offset deck's time
   points out (tt, no mismatch), but the convert deck at tt, 8 of 20 offset samples at ss_cold, the
   startup deck at ss_cold and one transfer sample stopped with "timestep too small" (``signoff
   sim``, extracted core), each about 11 ns after a clock or request edge, where the drivers' late RC
   delays switch and draw current through the supply pin's 1 nH. The sequencer part of power
   stopped at the same pin. In a stopped sample, ideal resistors in place of the delays' rhigh, no
   inductor, or any other small change of the step history let it run through, so the cause inside
   ngspice is not found. The offset, convert, startup and converter power decks take 0.03 pC, where
   all of their CI runs finish and the convert codes stay the same. The transfer deck stopped once in
   40 samples at 0.03 pC and keeps the default, as do the gap deck (its crossing times moved by 80 ps
   at 0.1 pC) and the sequencer part of power (``doc/runs/chgtol.txt``).

Settling read against the wrong reference
   A start 1.5 ns after the edge fell in the strobe kick (6.7 LSB), and a normal run against a
   tenfold run also compared different leakage (0.57 LSB at ff_hot). Each transfer is compared
   within the long run, one cycle in, against its final value less the leakage drift (0.001 to
   0.006 LSB).

Common-mode probe left at 180 degrees
   One side's voltage injection stayed at 180 degrees, so the common-mode crossover read 2.5 Hz.
   Both sides are set to 0 degrees before the common-mode runs.

Switches bench behind the ports
   The bench used the switches block's old ports, so ngspice refused every copy and
   ``switch_resistance`` had no value. Each copy now gets all ports; at ss_cold the share switch
   is highest, 72 kohm at 0.45 V (``signoff sim`` at c0c1b19, schematic).

Drawn core
----------

First DRC of the drawn core
   Metal1 area on short stripes, LU.a in the 42 um tail, NBL.b between two centre well ties and a
   TopMetal1 sliver on the capacitor tabs failed. Taller via pads, a well tie above wide devices,
   one tie on the axis and flush tabs mended them.

PCell library loaded twice at once
   A CI run failed its planted shield fault because the fault's layout build stopped while loading
   the kit's PCell library: the library writes and deletes fixed file names in the temporary folder,
   and the two layout faults are built side by side. ``layout/core.py`` now loads it with a
   temporary folder of its own, and four drawings started together all finish.

Output coupled onto the auto-zero storage
   The first extraction read 63 dB of loop gain at tt against 72.5 dB on the schematic, because
   1.2 fF from the OTA output onto the floating auxiliary gate acted as feedback through the
   auxiliary pair, and spines coupled 14.6 fF between auxp and bdiodep. The storage side of the
   auto-zero switches leaves away from the output and charge-holding nets get vss shields
   (70.3 dB).

Extracted share ratio 1.5 % low
   The extracted input plate carried about 16 fF more than the top plate, mostly wiring to its
   switches. The trim went from 2.66 to 3.75 um a side (share bench 0.9987 to 1.0016).

Transfer error of the drawn core
   The extracted core added -0.27 mV in each empty transfer at tt (transfer bench, 20 samples)
   against under 0.1 mV on the schematic, because bn carried 64 fF of wiring against 52 fF on bp
   and coupled 3.9 fF to vgn against 1.0 fF from bp to vgp. Mended by the balancing below.

Bottom plates and virtual grounds unbalanced
   Each of bp and bn, vgp and vgn spans the axis, and the router gave each half a different track
   and neighbours (bn to vinn 5.48 fF against 0.32 fF). The halves now lie on adjacent tracks
   between vss shields, every stub, column and spine reaches the twin's track, off-centre gates
   get mirror stubs and the array has a tie each side. Mirrored couplings of bp, vgp, ap and tp
   agree within 0.04 fF except to the supplies. The transfer error at tt moved from -0.265 to
   +0.035 mV mean (sigma 0.049 mV, 0.18 mV against 0.12 mV).

OTA outputs routed unlike each other
   The OTA's offset after auto-zero still spread 3 to 4 times the schematic's, because outp and
   outn had different tracks and neighbours (outn to vbp 7.94 fF against none). Outputs and fold
   nodes now lie side by side between shields with mirrored spines, and their couplings match
   within 0.01 fF, except outp to vss (91.71 against 91.80 fF) and foldp against foldn to tail
   (0.13 fF, from the common-centroid input pair). Transfer error at tt 0.106 mV (20 samples,
   extracted core); the core went from 55,785 to 57,175 um2.

Offset after auto-zero wider on the drawn core
   The transfer row missed at ss_cold (0.149 mV in the CI rehearsal of 0d4e738, 0.195 mV on the
   twin-plate core), because the OTA's offset after auto-zero spread 1.75 times the schematic's.
   Each swap of the CMFB capacitor sets kicks the outputs, and the auto-zero loop recovers with
   about 500 ns at ss_cold, so the swap at the start of the last auto-zero cycle left part of its
   mismatch on the storage (ending the auto-zero half a cycle earlier had made it worse). The
   sequencer now keeps set A refreshed from cycle 24 to the input transfer: 0.031 mV at ss_cold and
   0.041 mV at tt (20 samples each, ``signoff sim`` transfer, extracted core).

Transfer bench stopped during the supply ramp
   With the CMFB requests written as a PWL, one ss_cold sample stopped with "timestep too small" at
   the supply pin 0.62 us into the ramp, while the comparator's set-reset latch resolved from its
   power-up balance. The bench pulsed the CMFB requests at full level before the supply was up,
   which the sequencer never does in reset. Its requests now stay low until the ramp ends, and all
   40 samples run.

Halving of the drawn core
-------------------------

Share bench blind to the held plate's couplings
   With the C_DAC trim removed, the share bench on the extracted core read the top and input
   plates within 2 %, but the halving bench (eight shares into an emptied C_IN, gates driven with
   the drivers' edges) read a step ratio of 0.4921 at tt, 0.4927 at ss_cold and 0.4913 at ff_hot.
   The share bench measures each plate against everything but the other plate, while 4.33 fF from
   tp to ap moves the held plate each time ap is reset to VCMI, and 2.21 fF from ap to an counts
   twice in a differential share. Removing these two couplings from the extracted netlist moved the
   ratio by 0.0029; removing all plate wiring left 0.4991, the device junctions. The halving bench
   is now the measure (row ``halving_error``).

Top plates coupled through the array's top metal
   The top plates are TopMetal1 strips 2.9 um apart, and a C_IN column stood beside a C_DAC column
   twice a side and beside the other C_IN column at the axis. Every gap now holds a vss TopMetal1
   shield (the plates 3.5 um apart), and one runs between the C_OUT and share rows: tp-ap went from
   4.33 to 1.56 fF and ap-an from 2.21 to 0.44 fF. The rest came from the C_IN column next to the
   axis, which rose on Metal4 over the share gate's stubs, and from a C_DAC exit facing a C_IN exit:
   the four columns next to the axis now leave the other way round, and tp-ap is 0.21 fF, ap-an 0.

Input plate's long second trunk
   Every column of a plate rose to every channel with a pin of the net, so ap had a 53 um trunk
   between vss shields in channel 2 for the one input PMOS there, and ap carried 61 fF of wiring
   against 45 fF on tp. A later channel is now reached only by the column nearest its pins
   (ap 51.6 fF). The top plate's remaining deficit is made up by its channel-1 trunk running on
   between its shields (``TRIM`` in ``layout/core.py``, 0.18 fF per um).

Held top plate leaked into VREFN
   With the capacitances twinned, the step ratio at ff_hot still rose from share to share (0.4934
   at share 2 to 0.4968 at share 8), as a constant differential drift of about 12 uV a share does
   against halved steps. The off precharge gate of tn has its source at VREFN, 0.13 V below the
   plate in the late shares, and leaked 15 pA at 1u (tp's gate, whose source is the plate, 0.3 pA).
   A leakage twin from tp to VREFN cancelled the drift but would have put 15 pA on the held charge
   at the first share's levels, against the 10 pA of ``hold_leakage``; the top-plate precharge
   gates went to 0.3u (5 pA, 51 kohm at ss_cold), and the drift over shares 2 to 6 is 0.027 %.

Output exits facing the other virtual ground
   With C_OUTP and C_OUTN interleaved by columns, the exits of a virtual ground faced the opposite
   output's four times on one side and twice on the other (vgp-outp 1.56 fF against vgn-outn
   1.20 fF). The C_OUTN columns now leave the other way round, so virtual-ground exits face each
   other, and the bottom tracks are mirrored in length and crossed by every column.

A shield that the halving row could not see
   The first planted fault, the share gate's input-plate stub without its jog and vss stub, read
   0.077, 0.063 and 0.094 % at tt, ss_cold and ff_hot, under the 0.1 % row, because the two stubs
   ran side by side for only 5 um and the vss stub, placed beside the input-plate stub, gave ap
   1 fF more vss than it gave tp. The ap track now lies one shield below the tp track, so the stubs
   run 9 um, and the vss stub stands halfway between them: the fault reads 0.157, 0.136 and
   0.181 % and is caught.

VCMI kicked by the bench's floating plates
   The first halving deck left the C_IN plates floating through the precharge and cleared them in
   cycle 4, which pushed VCMI 26 mV up for microseconds. The input and bottom plates now sit at VCMI
   from the operating point, as the converter's input transfer leaves them.

Model
-----

Parameter names matched wrongly
   The model first read its parameter file with a ``case`` on the name string. Icarus 13 compares
   strings of unequal length wrongly there, so every value went to ``precharge`` and an unknown
   name was accepted. The logic bench showed it. Names are now matched with ``==``, and an unknown
   name stops the run.

Inner nets of the extracted core
   The model's block decks are written by its command bench, which signoff does not translate, so
   ``xcore.xota.auxp`` in the halving and loop decks named a net that the extracted core calls
   ``xcore.xota_auxp``. The halving deck stopped on its ``.nodeset``, and the loop deck's closure
   tied a new, unconnected node. The bench now rewrites those names when the netlist is extracted.

Noise analysis without a converging operating point
   ``noise`` with the converter input (a DC source) as its input did not converge at its operating
   point, although ``op`` and ``ac`` did on the same circuit. Naming the loop probe, which has an AC
   value, as the input lets it run.

OTA noise from 1 Hz
   Integrated from 1 Hz, the OTA's output noise read 1.03 mV at ff_hot, most of it below 1 kHz from
   the loop deck's DC closures, and the model's SNDR read 44.8 dB (model bench, ``signoff sim`` at
   ff_hot at dc17ff0, extracted core's blocks). The auto-zero once per conversion removes what
   changes slower than a conversion, so the noise is integrated from 20 kHz: 0.24 mV and 51.4 dB
   at ff_hot at 08eb76f.

Transistor codes of zero accepted
   The agree bench's first transistor run read every code as 0, because ``$ROOT`` inside the
   included ``converter.inc`` was not written out and d_cosim found no sequencer. The difference
   was then taken against zeros. The bench now writes every ``.inc`` into its decks, fails on a
   library that does not load, and fails when the six codes do not rise with the levels.

Testbench reset without an edge
   ``rst_n`` declared with an initial 0 gave the sequencer no falling edge, so its registers stayed
   unknown. The testbenches assert the reset between clock edges after time 0.

Loop deck without an operating point under the planted fault
   With one C_DAC unit left off, the model bench's copy of the loop deck found no operating point
   at ss_cold (gmin and source stepping and the transient fallback all failed), so the fault run
   gave no SNDR there and signoff did not count the fault as caught (CI run of 08eb76f). A 1 Tohm
   shunt at each node (``rshunt``) in the model's loop and noise decks lets it converge. Between the
   CI runs of 08eb76f and 76bbdc4 the model's loop gain at 100 Hz at tt moved from 71.268 to
   71.252 dB, its SNDR stayed at 51.908 dB at tt and went from 51.404 to 51.399 dB at ff_hot, and
   the fault reads 31.04 dB at ss_cold (``signoff sim`` on a patched copy).

Model decks side by side
   The model and agree benches first ran their block decks side by side, which put up to 20
   ngspice runs on the 8 cores during CI. The CI run of 08eb76f took 252.9 CPU-minutes, and every
   other bench's analysis time rose by 10 to 40 % against the run of 34e60a1 (offset 7098 s
   against 5658 s for 40 samples). The decks now run one after another.
