.subckt ota inp inn outp outn cmfb az azb vbp vbpc vbnc vbn vdd vss

* INPUT PAIR
XMI1 foldn inp tail tail sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 2.2 uA in weak inversion, gm/Id near 22
XMI2 foldp inn tail tail sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ as XMI1, body on the tail
XMT tail vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u $ 16 units of 0.27 uA

* PMOS LOADS
XMTP topp vbp vdd vdd sg13_lv_pmos w=7u l=2u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u $ 7 units, cascode plus half the aux tail
XMTN topn vbp vdd vdd sg13_lv_pmos w=7u l=2u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u $ as XMTP
XMPCP outp vbpc topp vdd sg13_lv_pmos w=6u l=1u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ same density as the bias cascode
XMPCN outn vbpc topn vdd sg13_lv_pmos w=6u l=1u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ as XMPCP

* NMOS CASCODES AND SINKS
XMNCP outp casp foldp vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ low Vgs leaves the booster pair 75 mV at ss_cold with vbnc at 0.21 V
XMNCN outn casn foldn vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ as XMNCP
XMSP foldp cmfb vss vss sg13_lv_nmos w=14u l=2u ng=14 as=2.96p ad=2.66p ps=21.92u pd=19.32u $ 14 units of the bias replica
XMSN foldn cmfb vss vss sg13_lv_nmos w=14u l=2u ng=14 as=2.96p ad=2.66p ps=21.92u pd=19.32u $ as XMSP

* CASCODE BOOSTERS
* The NMOS V_A of this kit is near 1.5 V, so a plain cascode gives about 60 dB.
* Each booster holds its folding node at vbnc, which is also the drain of the sink replica.
XMBTP btailp vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit, 0.27 uA
XMB1P casp foldp btailp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ body on vdd keeps Vsd above 0.17 V
XMB2P bdiodep vbnc btailp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMB1P
XMBLP1 bdiodep bdiodep vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long L for booster gain near 30
XMBLP2 casp bdiodep vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMBLP1
XMBTN btailn vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMBTP
XMB1N casn foldn btailn vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMB1P
XMB2N bdioden vbnc btailn vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMB1P
XMBLN1 bdioden bdioden vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMBLP1
XMBLN2 casn bdioden vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMBLP1

* AUXILIARY PAIR
XMAP topp auxp auxtail vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gm about 1/6 of the input pair
XMAN topn auxn auxtail vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMAP
XMAT auxtail vbn vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ two units, 0.7 uA

* AUTO-ZERO SWITCHES AND STORAGE
* The switches stay small because their channel charge follows the output and lands on the
* storage as a differential error. L=0.5u gives enough Vth margin at mid-rail at ss_cold.
XMZNP outp az auxp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge
XMZPP outp azb auxp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge
XMZNN outn az auxn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMZNP
XMZPN outn azb auxn vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMZPP
XCAP1 auxp vss cap_cmim w=12.91u l=12.91u $ 500 fF a side holds the az value over 20 us at 105 C
XCAP2 auxp vss cap_cmim w=12.91u l=12.91u
XCAN1 auxn vss cap_cmim w=12.91u l=12.91u
XCAN2 auxn vss cap_cmim w=12.91u l=12.91u

.ends ota
