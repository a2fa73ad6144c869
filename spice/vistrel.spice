.subckt vistrel vinp vinn vrefp vrefn ibias
+ smp_r bjn_r bot_r rst_r az_r zero_r clr_r shr_r str_r crs_r avc_r cma_r cmb_r pre_r strobe_r
+ decision decisionb vdd vss
XBIAS ibias vbp vbpc vbnc vbn vcmfb vcomp vrefp vrefn vcmi vdd vss bias
XCORE vinp vinn vrefp vrefn vcmi outp outn outp outn vbp vbpc vbnc vbn vcmfb
+ smp smpb bjn_e bjnb_e bot_e rst_e az azb zero zerob clr shr fpl str_e crs_e avc
+ cma cmab cmb cmbb vdd vss core

* residue positive when outn is above outp
XCOMP outn outp pre preb strobe decision decisionb vcomp vdd vss comparator

XDRV smp_r bjn_r bot_r rst_r az_r zero_r clr_r shr_r str_r crs_r avc_r cma_r cmb_r pre_r strobe_r
+ smp smpb bjn_e bjnb_e bot_e rst_e az azb zero zerob clr shr fpl str_e crs_e avc
+ cma cmab cmb cmbb pre preb strobe vdd vss drivers
.ends vistrel
