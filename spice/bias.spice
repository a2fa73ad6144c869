.subckt bias ibias vbp vbpc vbnc vbn vcmfb vcomp vrefp vrefn vcmi vdd vss

* MASTER SELF-CASCODE
* XMREP is the replica of the OTA sinks at their own drain voltage, so vbn and vcmfb carry no
* Vds error. Matched NMOS and PMOS devices are built from 1 um fingers because this kit's
* weak-inversion current per micron changes by up to 4x with finger width.
XMTOP ibias ibias vbnc vss sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ sets vbnc near 0.14 V at every corner
XMREP vbnc ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four units of 0.27 uA

* FILTERED GATE COPIES
XRN ibias vbn vss rhigh w=0.5u l=17u b=3 $ about 230 kohm keeps CMFB and aux kicks off the master
XCN vbn vss cap_cmim w=12.91u l=12.91u $ 250 fF
XRC ibias vcmfb vss rhigh w=0.5u l=17u b=3 $ as XRN
XCC vcmfb vss cap_cmim w=12.91u l=12.91u $ 250 fF

* PMOS REFERENCE BRANCH
XMTOP2 vbpc ibias refx vss sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ copy of XMTOP
XMREP2 refx ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ copy of XMREP, 1.1 uA
XRPC vbp vbpc vss rppd w=0.5u l=35u b=9 $ about 180 kohm, 0.2 V of Vsd for the top sources
XMDC vbp vbpc refy vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ density of the OTA cascodes
XMD refy vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four units of 0.27 uA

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
