.subckt core vinp vinn vrefp vrefn vcmi otap otan outp outn vbp vbpc vbnc vbn vcmfb
+ smp smpb bjn_e bjnb_e bot_e rst_e az azb zero zerob clr shr fpl str_e crs_e avc
+ cma cmab cmb cmbb vdd vss

* The OTA outputs are ports of their own, joined to outp and outn one level up,
* so that the loop bench can break the loop between the OTA and its load.
XOTA vgp vgn otap otan cmfb az azb vbp vbpc vbnc vbn vdd vss ota
XCMFB outp outn cmfb vcmfb cma cmab cmb cmbb vdd vss cmfb
XSW vinp vinn vcmi vrefp vrefn ap an bp bn tp tn fp fn vgp vgn outp outn
+ smp smpb bjn_e bjnb_e bot_e rst_e zero zerob clr shr fpl str_e crs_e avc vdd vss switches
XCAP ap bp tp fp an bn tn fn vgp vgn outp outn vss caps
.ends core
