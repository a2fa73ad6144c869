.subckt bias ibias vbp vbpc vbnc vbn vcmfb vcomp vrefp vrefn vcmi vdd vss

* MASTER STACK
* Matched NMOS and PMOS devices are built from 1 um fingers because this kit's weak-inversion
* current per micron changes by up to 4x with finger width. The bench current enters the top of
* two stacked diodes: vgn is the OTA sink gate line and ibias the cascode gate of the copies.
XMH ibias ibias vgn vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ diode on vgn
XMM vgn vgn vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four units of 0.25 uA

* FILTERED GATE COPIES
XRN vgn vbn vss rhigh w=0.5u l=17u b=3 $ about 230 kohm keeps CMFB and aux kicks off the master
XCN vbn vss cap_cmim w=12.91u l=12.91u $ 250 fF
XRC vgn vcmfb vss rhigh w=0.5u l=17u b=3 $ as XRN
XCC vcmfb vss cap_cmim w=12.91u l=12.91u $ 250 fF

* PMOS REFERENCE
* The diode is not cascoded. With the diode taken at a cascode's drain, the two source-drain
* voltages add up to the diode's Vsg, 0.34 V at ff_hot, which is less than two vdsat and margin.
XMCP copyp vgn vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ copy of XMM, 1.1 uA
XKP vbp ibias copyp vss sg13_lv_nmos w=16u l=2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u $ 4x wider than XMH, holds XMCP about 3 Ut above vgn
XMD vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four units of 0.27 uA

* PMOS CASCODE BIAS
* The OTA loads sit at XRPQ's drop plus the Vsg difference of XPA and the OTA cascodes. XPA runs
* at about 8x their density, so the difference grows with temperature as their vdsat does.
XMCQ vbpc vgn vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ copy of XMM, no room for a cascode at ss_cold
XPA pdiode pdiode vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ two fingers, loads at vdsat plus 86 to 102 mV
XRPQ pdiode vbpc vss rppd w=0.5u l=28u b=9 $ about 145 kohm, low tempco

* NMOS CASCODE REFERENCE
* vbnc is the folding-node level that the OTA boosters hold. It is XRNG's drop plus Ut ln 32 from
* the density ratio of XMA and the follower XMB, so it rises with temperature as the sinks' vdsat
* does. XMREP is the replica of the OTA sinks at their own drain voltage.
XMPA agenp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four units, 1.1 uA
XMPAC agen vbpc agenp vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ density of the OTA cascodes
XMA agen agen agens vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four units, 8x the density of XMB
XRNG agens vss vss rppd w=0.5u l=16u b=9 $ about 80 kohm, sinks at vdsat plus 89 to 92 mV
XMB vdd agen vbnc vss sg13_lv_nmos w=32u l=2u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u $ follower, 32 units
XMREP vbnc vgn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one sink unit, the follower's load
XCB vbnc vss cap_cmim w=12.91u l=12.91u $ 250 fF against booster kicks

* COMPARATOR BIAS
XMPC compy vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ two units, 0.5 uA
XMPCC vcomp vbpc compy vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ cascode, Vsd as in the OTA loads
XMNC vcomp vcomp vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ interface device

* VCMI DIVIDER
XRT vrefp vcmi vss rhigh w=0.5u l=20u b=15 $ 1.1 Mohm, below 0.2 uA at ff_hot
XRB vcmi vrefn vss rhigh w=0.5u l=20u b=15 $ equal to XRT
XCM1 vcmi vss cap_cmim w=12.91u l=12.91u $ 16 units, 4 pF
XCM2 vcmi vss cap_cmim w=12.91u l=12.91u
XCM3 vcmi vss cap_cmim w=12.91u l=12.91u
XCM4 vcmi vss cap_cmim w=12.91u l=12.91u
XCM5 vcmi vss cap_cmim w=12.91u l=12.91u
XCM6 vcmi vss cap_cmim w=12.91u l=12.91u
XCM7 vcmi vss cap_cmim w=12.91u l=12.91u
XCM8 vcmi vss cap_cmim w=12.91u l=12.91u
XCM9 vcmi vss cap_cmim w=12.91u l=12.91u
XCM10 vcmi vss cap_cmim w=12.91u l=12.91u
XCM11 vcmi vss cap_cmim w=12.91u l=12.91u
XCM12 vcmi vss cap_cmim w=12.91u l=12.91u
XCM13 vcmi vss cap_cmim w=12.91u l=12.91u
XCM14 vcmi vss cap_cmim w=12.91u l=12.91u
XCM15 vcmi vss cap_cmim w=12.91u l=12.91u
XCM16 vcmi vss cap_cmim w=12.91u l=12.91u

.ends bias
