Vistrel loop: OTA differential and common-mode loop gain in the phi2 configuration
* The bias and comparator are included for signoff/core.toml, which lists the core alone;
* signoff/vistrel.toml lists both and replaces these copies.
.include ../spice/bias.spice
.include ../spice/comparator.spice

* SUPPLY, REFERENCES AND BIAS, with the supply pin, as in every DC and AC bench
.include fixtures/bias_dc.inc
VINP vinp 0 0.55
VINN vinn 0 0.55

* PHI2, STRAIGHT: C_IN from the virtual grounds to VCMI, CMFB set B on the outputs
XCORE vinp vinn vrefp vrefn vcmi otap otan outp outn vbp vbpc vbnc vbn vcmfb
+ 0 vdd 0 vdd 0 0 0 vdd 0 vdd 0 0 0 vdd 0 vdd
+ vdd 0 0 vdd vdd 0 core
XCOMP outn outp 0 vdd 0 decision decisionb vcomp vdd 0 comparator

* LOOP PROBE BETWEEN THE OTA AND ITS LOAD
VPROBEP outp otap dc 0 ac 0
VPROBEN outn otan dc 0 ac 0
IPROBEP 0 outp dc 0 ac 0
IPROBEN 0 outn dc 0 ac 0

* DC CLOSURES, OPEN ABOVE A FEW MILLIHERTZ
* In phi2 the virtual grounds, the auxiliary gates, the CMFB node and C_DAC hold charge and have
* no DC path. Each is tied through 1e15 H to the level that the switched circuit leaves on it:
* virtual grounds servoed to zero differential output, auxiliary gates at the output common mode
* as after a clean auto-zero, the CMFB node at its switched-capacitor steady state.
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
LFP vcmi xcore.fp 1e15
LFN vcmi xcore.fn 1e15

* Without these hints the operating point can settle with vcmfb forward-biasing a junction.
.nodeset v(ibias)=0.25 v(vcmfb)=0.25 v(vbn)=0.25 v(xcore.cmfb)=0.25 v(xcore.vgp)=0.3 v(xcore.vgn)=0.3
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xcore.xota.auxp)={vdd/2} v(xcore.xota.auxn)={vdd/2}

.control
op
let vcmi_error_mv = 1000*(v(vcmi) - 0.3)
let vcmo_error_mv = 1000*((v(outp)+v(outn))/2 - v(vdd)/2)
print vcmi_error_mv vcmo_error_mv
if abs(vcmi_error_mv) gt 5 or abs(vcmo_error_mv) gt 10
  echo "loop: operating point outside the VCMI 5 mV or VCMO 10 mV window, no margin measured"
  quit
end

* DIFFERENTIAL LOOP, voltage then current injection
alter vprobep acmag = 0.5
alter vproben acmag = 0.5
alter vproben acphase = 180
ac dec 20 1 1g
let loop_v = -(v(otap)-v(otan))/(v(outp)-v(outn))
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 0.5
alter iproben acmag = 0.5
alter iproben acphase = 180
ac dec 20 1 1g
let ratio_i = i(vprobep) - i(vproben)
let loop_i = ratio_i/(1-ratio_i)
let loop_dm = (ac1.loop_v*loop_i - 1)/(ac1.loop_v + loop_i + 2)
let loop_dm_db = vdb(loop_dm)
let loop_dm_deg = 180/pi*cph(loop_dm)
meas ac loop_dc_db find loop_dm_db at=100
meas ac ugf_hz when loop_dm_db=0 fall=1
meas ac phase_at_ugf find loop_dm_deg when loop_dm_db=0 fall=1
let pm_deg = phase_at_ugf + 180
print loop_dc_db ugf_hz pm_deg

* COMMON-MODE LOOP
alter iprobep acmag = 0
alter iproben acmag = 0
alter iproben acphase = 0
alter vproben acphase = 0
alter vprobep acmag = 1
alter vproben acmag = 1
ac dec 20 1 1g
let loop_cv = -(v(otap)+v(otan))/(v(outp)+v(outn))
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
ac dec 20 1 1g
let ratio_ci = (i(vprobep) + i(vproben))/2
let loop_ci = ratio_ci/(1-ratio_ci)
let loop_cm = (ac3.loop_cv*loop_ci - 1)/(ac3.loop_cv + loop_ci + 2)
let loop_cm_db = vdb(loop_cm)
let loop_cm_deg = 180/pi*cph(loop_cm)
meas ac cm_ugf_hz when loop_cm_db=0 fall=1
meas ac cm_phase_at_ugf find loop_cm_deg when loop_cm_db=0 fall=1
let cm_pm_deg = cm_phase_at_ugf + 180
print cm_ugf_hz cm_pm_deg
.endc
.end
