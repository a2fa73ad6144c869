Vistrel switches: on-resistance of each signal switch over its signal range
.include ../spice/switches.spice
.csparam vzlo={vdd/2-0.2}
.csparam vzhi={vdd/2+0.2}

VDD vdd 0 {vdd}
VQ q 0 0.3
VSTEP step 0 1m

* PORT ORDER OF switches
* signals: vinp vinn vcmi vrefp vrefn ap an bp bn tp tn fp fn vgp vgn outp outn
* gates:   smp smpb bjn_e bjnb_e bot_e rst_e zero zerob clr shr fpl str_e crs_e avc
* supply:  vdd vss
* Each copy has one switch on. Its two terminals sit 1 mV apart at the swept level (the clear's
* bottom plate stays at VCMI), and every other signal port is held at 0.3 V.

* input gates, vinp to ap
VSMP smp_a 0 0.2
ESMP smp_b step smp_a 0 1
XSMP smp_a q q q q smp_b q q q q q q q q q q q
+ vdd 0 0 vdd 0 0 0 vdd 0 0 0 0 0 0 vdd 0 switches

* bottom plates joined while sampling, bp to bn
VBJN bjn_a 0 0.4
EBJN bjn_b step bjn_a 0 1
XBJN q q q q q q q bjn_a bjn_b q q q q q q q q
+ 0 vdd vdd 0 0 0 0 vdd 0 0 0 0 0 0 vdd 0 switches

* clear, ap to bp, with bp held at VCMI as in the clearing cycle; the NMOS clear conducts from there
VCLR clr_a 0 0.65
XCLR q q q q q clr_a q q q q q q q q q q q
+ 0 vdd 0 vdd 0 0 0 vdd vdd 0 0 0 0 0 vdd 0 switches

* share, tp to ap, between VCMI - VREF/2 and VCMI + VREF/2 and beyond
VSHR shr_a 0 0.05
ESHR shr_b step shr_a 0 1
XSHR q q q q q shr_b q q q shr_a q q q q q q q
+ 0 vdd 0 vdd 0 0 0 vdd 0 vdd 0 0 0 0 vdd 0 switches

* C_IN bottom plate to VCMI, bp to vcmi
VBOT bot_a 0 0.25
EBOT bot_b step bot_a 0 1
XBOT q q bot_b q q q q bot_a q q q q q q q q q
+ 0 vdd 0 vdd vdd 0 0 vdd 0 0 0 0 0 0 vdd 0 switches

* C_DAC far plate to VCMI, fp to vcmi
VFPL fpl_a 0 0.25
EFPL fpl_b step fpl_a 0 1
XFPL q q fpl_b q q q q q q q q fpl_a q q q q q
+ 0 vdd 0 vdd 0 0 0 vdd 0 0 vdd 0 0 0 vdd 0 switches

* OTA input to VCMI, vgp to vcmi
VRST rst_a 0 0.25
ERST rst_b step rst_a 0 1
XRST q q rst_b q q q q q q q q q q rst_a q q q
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 0 0 0 vdd 0 switches

* precharge to VREFP, tp to vrefp
VPREP prep_a 0 0.375
EPREP prep_b step prep_a 0 1
XPREP q q q prep_b q q q q q prep_a q q q q q q q
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 0 0 0 vdd 0 switches

* precharge to VREFN, tn to vrefn
VPREN pren_a 0 0.125
EPREN pren_b step pren_a 0 1
XPREN q q q q pren_b q q q q q pren_a q q q q q q
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 0 0 0 0 0 vdd 0 switches

* output short, outp to outn, around VDD/2
VZERO zero_a 0 {vdd/2-0.2}
EZERO zero_b step zero_a 0 1
XZERO q q q q q q q q q q q q q q q zero_a zero_b
+ 0 vdd 0 vdd 0 0 vdd 0 0 0 0 0 0 0 vdd 0 switches

* straight transfer, bp to vgp
VSTR str_a 0 0.25
ESTR str_b step str_a 0 1
XSTR q q q q q q q str_a q q q q q str_b q q q
+ 0 vdd 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 vdd 0 switches

* crossed transfer, bp to vgn
VCRS crs_a 0 0.25
ECRS crs_b step crs_a 0 1
XCRS q q q q q q q crs_a q q q q q q crs_b q q
+ 0 vdd 0 vdd 0 0 0 vdd 0 0 0 0 vdd 0 vdd 0 switches

* input plate to VCMI during a transfer, ap to vcmi
VAVC avc_a 0 0.15
EAVC avc_b step avc_a 0 1
XAVC q q avc_b q q avc_a q q q q q q q q q q q
+ 0 vdd 0 vdd 0 0 0 vdd 0 0 0 0 0 vdd vdd 0 switches

.control
let worst = 0
dc vsmp 0.2 0.9 0.01
let ron_smp_kohm = vecmax(1m/abs(i(vsmp)))/1k
let worst = max(worst, ron_smp_kohm)
print ron_smp_kohm
dc vbjn 0.4 0.7 0.01
let ron_bjn_kohm = vecmax(1m/abs(i(vbjn)))/1k
let worst = max(worst, ron_bjn_kohm)
print ron_bjn_kohm
dc vclr 0.301 0.651 0.01
let ron_clr_kohm = vecmax((v(clr_a) - 0.3)/abs(i(vclr)))/1k
let worst = max(worst, ron_clr_kohm)
print ron_clr_kohm
dc vshr 0.05 0.45 0.01
let ron_shr_kohm = vecmax(1m/abs(i(vshr)))/1k
let worst = max(worst, ron_shr_kohm)
print ron_shr_kohm
dc vbot 0.25 0.35 0.01
let ron_bot_kohm = vecmax(1m/abs(i(vbot)))/1k
let worst = max(worst, ron_bot_kohm)
print ron_bot_kohm
dc vfpl 0.25 0.35 0.01
let ron_fpl_kohm = vecmax(1m/abs(i(vfpl)))/1k
let worst = max(worst, ron_fpl_kohm)
print ron_fpl_kohm
dc vrst 0.25 0.35 0.01
let ron_rst_kohm = vecmax(1m/abs(i(vrst)))/1k
let worst = max(worst, ron_rst_kohm)
print ron_rst_kohm
dc vprep 0.375 0.475 0.01
let ron_prep_kohm = vecmax(1m/abs(i(vprep)))/1k
let worst = max(worst, ron_prep_kohm)
print ron_prep_kohm
dc vpren 0.125 0.225 0.01
let ron_pren_kohm = vecmax(1m/abs(i(vpren)))/1k
let worst = max(worst, ron_pren_kohm)
print ron_pren_kohm
dc vzero $&vzlo $&vzhi 0.01
let ron_zero_kohm = vecmax(1m/abs(i(vzero)))/1k
let worst = max(worst, ron_zero_kohm)
print ron_zero_kohm
dc vstr 0.25 0.35 0.01
let ron_str_kohm = vecmax(1m/abs(i(vstr)))/1k
let worst = max(worst, ron_str_kohm)
print ron_str_kohm
dc vcrs 0.25 0.35 0.01
let ron_crs_kohm = vecmax(1m/abs(i(vcrs)))/1k
let worst = max(worst, ron_crs_kohm)
print ron_crs_kohm
dc vavc 0.15 0.45 0.01
let ron_avc_kohm = vecmax(1m/abs(i(vavc)))/1k
let worst = max(worst, ron_avc_kohm)
print ron_avc_kohm
let ron_kohm = worst
print ron_kohm
.endc
.end
