.include ../benches/fixtures/bias_dc.inc

* INPUT at the OTA's output common mode, driven on one side
VCM common 0 {vdd/2}
VIN inp common dc 0 ac 1

* COMPARATOR, preamplifier on and latch held in reset
XCOMP inp common vdd 0 0 decision decisionb vcomp vdd 0 comparator

.control
op
dc vin -5m 5m 0.05m
let preamp = v(xcomp.preamp_p) - v(xcomp.preamp_n)
meas dc crossing when preamp=0
let slope = deriv(preamp)
meas dc preamp_gain find slope when preamp=0
* referred to the OTA output, where the model adds it before the sign is taken
let comparator_offset_uv = -1e6*crossing
noise v(xcomp.preamp_p, xcomp.preamp_n) vin dec 20 1 10g
setplot noise2
let preamp_noise_uv = 1e6*onoise_total
print preamp_noise_uv
setplot dc1
print comparator_offset_uv preamp_gain
.endc
