Vistrel share: C_DAC top plate against C_IN input plate, each with its parasitics, in the share phase
* The bias and comparator are included for signoff/core.toml, which lists the core alone;
* signoff/vistrel.toml lists both and replaces these copies.
.include ../spice/bias.spice

* SUPPLY, REFERENCES AND BIAS, with the supply pin, as in every DC and AC bench
.include fixtures/bias_dc.inc
VINP vinp 0 0.55
VINN vinn 0 0.55

* SHARE PHASE: far plates and bottom plates at VCMI, every other switch open
* The share switch itself is held open, so that each plate is measured on its own side.
XCORE vinp vinn vrefp vrefn vcmi outp outn outp outn vbp vbpc vbnc vbn vcmfb
+ 0 vdd 0 vdd vdd 0 0 vdd 0 vdd 0 0 vdd 0 0 0
+ 0 vdd vdd 0 vdd 0 core

* DC CLOSURES, OPEN AT THE MEASURING FREQUENCY
EVGP vgp_hold 0 vol='v(vcmi) - 0.01*(v(outp)-v(outn))'
EVGN vgn_hold 0 vol='v(vcmi) + 0.01*(v(outp)-v(outn))'
LVGP vgp_hold xcore.vgp 1e15
LVGN vgn_hold xcore.vgn 1e15
EAUX aux_hold 0 vol='(v(outp)+v(outn))/2'
LAUXP aux_hold xcore.xota.auxp 1e15
LAUXN aux_hold xcore.xota.auxn 1e15
ECMFB cmfb_hold 0 vol='(v(outp)+v(outn))/2 - v(vdd)/2 + v(vcmfb)'
LCMFB cmfb_hold xcore.cmfb 1e15
LTP vcmi xcore.tp 1e15
LTN vcmi xcore.tn 1e15
LAP vcmi xcore.ap 1e15
LAN vcmi xcore.an 1e15

* PLATE PROBES
ITP 0 xcore.tp dc 0 ac 0
IAP 0 xcore.ap dc 0 ac 0
ITN 0 xcore.tn dc 0 ac 0
IAN 0 xcore.an dc 0 ac 0

.nodeset v(ibias)=0.25 v(vcmfb)=0.25 v(vbn)=0.25 v(xcore.cmfb)=0.25 v(xcore.vgp)=0.3 v(xcore.vgn)=0.3
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xcore.xota.auxp)={vdd/2} v(xcore.xota.auxn)={vdd/2}

.control
op
let vcmi_error_mv = 1000*(v(vcmi) - 0.3)
print vcmi_error_mv

* Each side is a two-port (top plate, input plate). The capacitance of a plate to everything
* but the other plate is the row sum of the admittance matrix, since the share shorts the pair.
alter itp acmag = 1
ac lin 1 10k 10k
alter itp acmag = 0
alter iap acmag = 1
ac lin 1 10k 10k
alter iap acmag = 0
alter itn acmag = 1
ac lin 1 10k 10k
alter itn acmag = 0
alter ian acmag = 1
ac lin 1 10k 10k
let omega = 2*pi*10e3
let det_p = ac1.v(xcore.tp)*ac2.v(xcore.ap) - ac2.v(xcore.tp)*ac1.v(xcore.ap)
let c_top_p = imag((ac2.v(xcore.ap) - ac2.v(xcore.tp))/det_p)/omega
let c_input_p = imag((ac1.v(xcore.tp) - ac1.v(xcore.ap))/det_p)/omega
let det_n = ac3.v(xcore.tn)*ac4.v(xcore.an) - ac4.v(xcore.tn)*ac3.v(xcore.an)
let c_top_n = imag((ac4.v(xcore.an) - ac4.v(xcore.tn))/det_n)/omega
let c_input_n = imag((ac3.v(xcore.tn) - ac3.v(xcore.an))/det_n)/omega
let c_top_p_ff = 1e15*c_top_p
let c_input_p_ff = 1e15*c_input_p
let c_top_n_ff = 1e15*c_top_n
let c_input_n_ff = 1e15*c_input_n
let share_ratio_p = c_top_p/c_input_p
let share_ratio_n = c_top_n/c_input_n
let share_ratio_mismatch_pct = 100*(share_ratio_p - share_ratio_n)/share_ratio_n
print c_top_p_ff c_input_p_ff c_top_n_ff c_input_n_ff share_ratio_p share_ratio_n share_ratio_mismatch_pct
.endc
.end
