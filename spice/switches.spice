.subckt switches vinp vinn vcmi vrefp vrefn ap an bp bn tp tn fp fn vgp vgn outp outn
+ smp smpb bjn_e bjnb_e bot_e rst_e zero zerob clr shr fpl str_e crs_e avc vdd vss

* INPUT SAMPLING, mid-rail transmission gates
* The NMOS is short for its high threshold, because an off NMOS leaks into the plate that sits at
* 0.17 V after the first share (12 pA per um at 105 C, against 70 at L = 0.5u). The PMOS carries
* mid-rail, and 31 kohm worst at ss_cold still tracks within four cycles.
XSMPNP vinp smp ap vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSMPPP vinp smpb ap vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSMPNN vinn smp an vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSMPPN vinn smpb an vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* C_IN BOTTOM PLATES JOINED WHILE SAMPLING
* Only the differential charge is sampled, so no input common-mode charge is pushed into VCMI.
* Opened early, so the sample is defined before the input gates open; the joined plates sit at the input common mode.
XBJNN bp bjn_e bn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBJNP bp bjnb_e bn vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* C_IN BOTTOM PLATES TO VCMI
* clear and share; opened early, so each share is defined at a constant node; 7 kohm at 0.3 V, ss_cold
XBOTP bp bot_e vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBOTN bn bot_e vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CLEAR, short across each C_IN
* NMOS alone, because the bottom plate is held at VCMI and is the source; L = 0.13u for the highest
* threshold, since every device on an input plate leaks into it at 105 C while the plate sits low
XCLRNP ap clr bp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCLRNN an clr bn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SHARE, C_DAC top plate to C_IN input plate
* minimum charge, since what it leaves on C_DAC is a ratio error; the lower node is the source, so it still conducts from 0.55 V at ss_cold
XSHRP tp shr ap vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSHRN tn shr an vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* C_DAC FAR PLATES TO VCMI
* opened early, before the share switch
XFPLP fp fpl vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFPLN fn fpl vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* C_DAC PRECHARGE, +VREF across C_DACP and -VREF across C_DACN
* L = 0.13u for the highest threshold: a longer device leaks 5 times more from the held top plate at
* 105 C. The top-plate gates are narrow, because the off gate of tn leaks into VREFN, 0.13 V below
* the plate in the late shares (15 pA at 1u, ff_hot), which the held differential keeps as an offset
* that grows against each halved step; at 0.3u, 51 kohm at ss_cold still precharges 1 pF within a
* cycle, and the far-plate gates, whose charge each share resets, stay at 1u.
XPRETP tp rst_e vrefp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPREFP fp rst_e vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPRETN tn rst_e vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPREFN fn rst_e vrefp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* C_DAC TOP-PLATE TWINS, capacitance only
* Each share halves exactly only if the held top plate and the input plate it shares into carry the
* same capacitance. Both carry the share gate; the input plate also carries the input, VCMI and
* clear NMOS (2.5 um of drain junction) and the input PMOS, the top plate the 0.3u precharge gate.
* The twins have drain and source on the top plate, so no channel ever conducts, and their gate on
* vss, so no phase edge couples through the gate overlap while the plate holds; an off PMOS is not
* used, because its GIDL would leak into the held plate. Wiring differences are made up in metal.
* 1.1u: two 1.1u junctions and 2.2 um of gate overlap, with the precharge gate the input plate's three NMOS
XTWNP tp vss tp vss sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XTWNN tn vss tn vss sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
* 1.44u: 2.74 fF at 0.3 V, as the drain of the 4u input PMOS at tt (2.77 against 2.86 at ss_cold,
* 2.72 against 2.64 at ff_hot)
XTWPP tp vss tp vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.49p ad=0.49p ps=3.56u pd=3.56u
XTWPN tn vss tn vss sg13_lv_nmos w=1.44u l=0.13u ng=1 as=0.49p ad=0.49p ps=3.56u pd=3.56u

* OTA INPUTS TO VCMI, auto-zero and C_OUT reset
* small, so the pedestal left on C_OUT when it opens is mostly common mode
XRSTP vgp rst_e vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRSTN vgn rst_e vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT SHORT, C_OUT reset
* near VDD/2, opened after the OTA inputs float
XZERON outp zero outn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XZEROP outp zerob outn vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TRANSFER TO THE VIRTUAL GROUND, straight and crossed
* equal devices on every path, so the pedestal does not depend on the bit; opened early
XSTRP bp str_e vgp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSTRN bn str_e vgn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRSP bp crs_e vgn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCRSN bn crs_e vgp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* C_IN INPUT PLATES TO VCMI DURING A TRANSFER, the input transfer too
* C_IN holds only differential charge after the joined-bottom-plate sample, so the input needs no
* gate of its own. VCMI is the source, so L = 0.13u conducts at ss_cold and leaks least at 105 C.
XAVCP ap avc vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAVCN an avc vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends switches
