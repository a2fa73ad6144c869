.subckt drivers smp_req bjn_req bot_req rst_req az_req zero_req clr_req shr_req str_req crs_req
+ avc_req cma_req cmb_req pre_req strobe_req
+ smp smpb bjn_e bjnb_e bot_e rst_e az azb zero zerob clr shr fpl str_e crs_e avc
+ cma cmab cmb cmbb pre preb strobe vdd vss

* RC DELAYS OF THE NON-OVERLAP STAGE
* A chain of kit delay cells long enough for a 2 ns gap at ff_hot took 1152 transistors and most of
* a converter run's CPU time, so each request drives rhigh and cap_cmim instead: 80 kohm and 100 fF
* for the long copy (8 ns at tt, 0.55 to 1.5 times that over the corners), 16 kohm and 100 fF for the
* short one that ends a normal phase after its early copy.
XSMPD smp_drive smp_req vdd vss sg13g2_inv_1
XSMPRL smp_drive smp_late_n vss rhigh w=0.5u l=27u b=0
XSMPCL smp_late_n vss cap_cmim w=8.165u l=8.165u
XSMPRS smp_drive smp_soon_n vss rhigh w=0.5u l=5u b=0
XSMPCS smp_soon_n vss cap_cmim w=8.165u l=8.165u
XBJND bjn_drive bjn_req vdd vss sg13g2_inv_1
XBJNRL bjn_drive bjn_late_n vss rhigh w=0.5u l=27u b=0
XBJNCL bjn_late_n vss cap_cmim w=8.165u l=8.165u
XBOTD bot_drive bot_req vdd vss sg13g2_inv_1
XBOTRL bot_drive bot_late_n vss rhigh w=0.5u l=27u b=0
XBOTCL bot_late_n vss cap_cmim w=8.165u l=8.165u
XRSTD rst_drive rst_req vdd vss sg13g2_inv_1
XRSTRL rst_drive rst_late_n vss rhigh w=0.5u l=27u b=0
XRSTCL rst_late_n vss cap_cmim w=8.165u l=8.165u
XAZD az_drive az_req vdd vss sg13g2_inv_1
XAZRL az_drive az_late_n vss rhigh w=0.5u l=27u b=0
XAZCL az_late_n vss cap_cmim w=8.165u l=8.165u
XAZRS az_drive az_soon_n vss rhigh w=0.5u l=5u b=0
XAZCS az_soon_n vss cap_cmim w=8.165u l=8.165u
XZEROD zero_drive zero_req vdd vss sg13g2_inv_1
XZERORL zero_drive zero_late_n vss rhigh w=0.5u l=27u b=0
XZEROCL zero_late_n vss cap_cmim w=8.165u l=8.165u
XZERORS zero_drive zero_soon_n vss rhigh w=0.5u l=5u b=0
XZEROCS zero_soon_n vss cap_cmim w=8.165u l=8.165u
XCLRD clr_drive clr_req vdd vss sg13g2_inv_1
XCLRRL clr_drive clr_late_n vss rhigh w=0.5u l=27u b=0
XCLRCL clr_late_n vss cap_cmim w=8.165u l=8.165u
XCLRRS clr_drive clr_soon_n vss rhigh w=0.5u l=5u b=0
XCLRCS clr_soon_n vss cap_cmim w=8.165u l=8.165u
XSHRD shr_drive shr_req vdd vss sg13g2_inv_1
XSHRRL shr_drive shr_late_n vss rhigh w=0.5u l=27u b=0
XSHRCL shr_late_n vss cap_cmim w=8.165u l=8.165u
XSHRRS shr_drive shr_soon_n vss rhigh w=0.5u l=5u b=0
XSHRCS shr_soon_n vss cap_cmim w=8.165u l=8.165u
XSTRD str_drive str_req vdd vss sg13g2_inv_1
XSTRRL str_drive str_late_n vss rhigh w=0.5u l=27u b=0
XSTRCL str_late_n vss cap_cmim w=8.165u l=8.165u
XCRSD crs_drive crs_req vdd vss sg13g2_inv_1
XCRSRL crs_drive crs_late_n vss rhigh w=0.5u l=27u b=0
XCRSCL crs_late_n vss cap_cmim w=8.165u l=8.165u
XAVCD avc_drive avc_req vdd vss sg13g2_inv_1
XAVCRL avc_drive avc_late_n vss rhigh w=0.5u l=27u b=0
XAVCCL avc_late_n vss cap_cmim w=8.165u l=8.165u
XAVCRS avc_drive avc_soon_n vss rhigh w=0.5u l=5u b=0
XAVCCS avc_soon_n vss cap_cmim w=8.165u l=8.165u
XCMAD cma_drive cma_req vdd vss sg13g2_inv_1
XCMARL cma_drive cma_late_n vss rhigh w=0.5u l=27u b=0
XCMACL cma_late_n vss cap_cmim w=8.165u l=8.165u
XCMARS cma_drive cma_soon_n vss rhigh w=0.5u l=5u b=0
XCMACS cma_soon_n vss cap_cmim w=8.165u l=8.165u
XCMBD cmb_drive cmb_req vdd vss sg13g2_inv_1
XCMBRL cmb_drive cmb_late_n vss rhigh w=0.5u l=27u b=0
XCMBCL cmb_late_n vss cap_cmim w=8.165u l=8.165u
XCMBRS cmb_drive cmb_soon_n vss rhigh w=0.5u l=5u b=0
XCMBCS cmb_soon_n vss cap_cmim w=8.165u l=8.165u

* BREAK-BEFORE-MAKE GATES
XGAP smp_late_n smp_soon_n bjn_req bjn_late_n bot_req bot_late_n rst_req rst_late_n az_late_n az_soon_n
+ zero_late_n zero_soon_n clr_late_n clr_soon_n shr_req shr_late_n shr_soon_n str_req
+ str_late_n crs_req crs_late_n avc_late_n avc_soon_n cma_late_n cma_soon_n cmb_late_n cmb_soon_n smp_gate
+ smp_gate_n bjn_early bjn_early_n bot_early rst_early az_gate az_gate_n zero_gate zero_gate_n
+ clr_gate clr_gate_n shr_gate shr_early str_early crs_early avc_gate cma_gate cma_gate_n cmb_gate
+ cmb_gate_n
+ vdd vss nonoverlap

* SAMPLE
Xsmp1 smp_1 smp_gate vdd vss sg13g2_inv_2            $ fanout 4 into inv_8
Xsmp2 smp smp_1 vdd vss sg13g2_inv_8                 $ 150 fF of input TG gates
Xsmpb1 smpb_1 smp_gate_n vdd vss sg13g2_inv_2
Xsmpb2 smpb smpb_1 vdd vss sg13g2_inv_8

* BOTTOM-PLATE JOIN
Xbjn1 bjn_1 bjn_early vdd vss sg13g2_inv_1
Xbjn2 bjn_e bjn_1 vdd vss sg13g2_inv_2               $ 30 fF of TG gates
Xbjnb1 bjnb_1 bjn_early_n vdd vss sg13g2_inv_1
Xbjnb2 bjnb_e bjnb_1 vdd vss sg13g2_inv_2

* RESET AND AUTO-ZERO
Xbot1 bot_1 bot_early vdd vss sg13g2_inv_1
Xbot2 bot_e bot_1 vdd vss sg13g2_inv_2               $ 40 fF
Xrst1 rst_1 rst_early vdd vss sg13g2_inv_1
Xrst2 rst_e rst_1 vdd vss sg13g2_inv_4               $ 60 fF, reset and precharge switches
Xaz1 az_1 az_gate vdd vss sg13g2_inv_1
Xaz2 az az_1 vdd vss sg13g2_inv_1                    $ 10 fF
Xazb1 azb_1 az_gate_n vdd vss sg13g2_inv_1
Xazb2 azb azb_1 vdd vss sg13g2_inv_1
Xzero1 zero_1 zero_gate vdd vss sg13g2_inv_1
Xzero2 zero zero_1 vdd vss sg13g2_inv_2              $ 30 fF
Xzerob1 zerob_1 zero_gate_n vdd vss sg13g2_inv_1
Xzerob2 zerob zerob_1 vdd vss sg13g2_inv_2

* CLEAR
Xclr1 clr_1 clr_gate vdd vss sg13g2_inv_1
Xclr2 clr clr_1 vdd vss sg13g2_inv_4                 $ 80 fF

* SHARE AND TRANSFER
Xshr1 shr_1 shr_gate vdd vss sg13g2_inv_1
Xshr2 shr shr_1 vdd vss sg13g2_inv_1                 $ 10 fF, small share switch
Xfpl1 fpl_1 shr_early vdd vss sg13g2_inv_1
Xfpl2 fpl fpl_1 vdd vss sg13g2_inv_2                 $ 20 fF, stronger so it opens ahead of shr
Xstr1 str_1 str_early vdd vss sg13g2_inv_1
Xstr2 str_e str_1 vdd vss sg13g2_inv_2               $ 30 fF
Xcrs1 crs_1 crs_early vdd vss sg13g2_inv_1
Xcrs2 crs_e crs_1 vdd vss sg13g2_inv_2               $ 30 fF
Xavc1 avc_1 avc_gate vdd vss sg13g2_inv_1
Xavc2 avc avc_1 vdd vss sg13g2_inv_2                 $ 30 fF

* COMMON-MODE FEEDBACK
Xcma1 cma_1 cma_gate vdd vss sg13g2_inv_1
Xcma2 cma cma_1 vdd vss sg13g2_inv_1                 $ 10 fF
Xcmab1 cmab_1 cma_gate_n vdd vss sg13g2_inv_1
Xcmab2 cmab cmab_1 vdd vss sg13g2_inv_1
Xcmb1 cmb_1 cmb_gate vdd vss sg13g2_inv_1
Xcmb2 cmb cmb_1 vdd vss sg13g2_inv_1
Xcmbb1 cmbb_1 cmb_gate_n vdd vss sg13g2_inv_1
Xcmbb2 cmbb cmbb_1 vdd vss sg13g2_inv_1

* COMPARATOR
* pre and preb are not gapped and their skew of one inverter does not matter for a whole-cycle enable.
Xpre1 pre_1 pre_req vdd vss sg13g2_inv_1
Xpre2 pre pre_1 vdd vss sg13g2_inv_1                 $ 20 fF
Xpreb1 preb_1 pre_1 vdd vss sg13g2_inv_1
Xpreb2 preb preb_1 vdd vss sg13g2_inv_1
Xstrobe1 strobe_1 strobe_req vdd vss sg13g2_inv_1
Xstrobe2 strobe strobe_1 vdd vss sg13g2_inv_2        $ 20 fF, sharp latch edge

* WIRES
CWsmp smp vss 5f                                     $ wire estimate
CWsmpb smpb vss 5f                                   $ wire estimate
CWbjn bjn_e vss 5f                                   $ wire estimate
CWbjnb bjnb_e vss 5f                                 $ wire estimate
CWbot bot_e vss 5f                                   $ wire estimate
CWrst rst_e vss 5f                                   $ wire estimate
CWaz az vss 5f                                       $ wire estimate
CWazb azb vss 5f                                     $ wire estimate
CWzero zero vss 5f                                   $ wire estimate
CWzerob zerob vss 5f                                 $ wire estimate
CWclr clr vss 5f                                     $ wire estimate
CWshr shr vss 5f                                     $ wire estimate
CWfpl fpl vss 5f                                     $ wire estimate
CWstr str_e vss 5f                                   $ wire estimate
CWcrs crs_e vss 5f                                   $ wire estimate
CWavc avc vss 5f                                     $ wire estimate
CWcma cma vss 5f                                     $ wire estimate
CWcmab cmab vss 5f                                   $ wire estimate
CWcmb cmb vss 5f                                     $ wire estimate
CWcmbb cmbb vss 5f                                   $ wire estimate
CWpre pre vss 5f                                     $ wire estimate
CWpreb preb vss 5f                                   $ wire estimate
CWstrobe strobe vss 5f                               $ wire estimate
.ends drivers
