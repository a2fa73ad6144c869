Vistrel startup: output common mode after a supply ramp, clock and bias running
.include converter.inc
.include fixtures/clock.inc

* INPUT
VINP vinp_source 0 pwl(0 0 1u 0.6)
VINN vinn_source 0 pwl(0 0 1u 0.5)

.control
save v(xadc.outp) v(xadc.outn) v(xadc.vcmi) v(vdd)
tran 2n 62u 0 20n
let vcmo = (v(xadc.outp) + v(xadc.outn))/2

* OUTPUT COMMON MODE AT THE END OF EVERY CYCLE, 5 ns before the clock edge, against the same cycle
* of the third conversion; the CMFB's two capacitor sets leave a ripple from cycle to cycle, so a
* single final value would read that ripple as unsettled.
let settle_us = 0
let edge = 1
while edge le 50
  let t_end = 2.0u + edge*0.8u - 5n
  let t_final = t_end + (3 - floor((edge - 1)/25))*20u - 20u
  meas tran level find vcmo at=$&t_end
  meas tran final find vcmo at=$&t_final
  if abs(level - final) gt 0.01
    let settle_us = t_end*1e6
  end
  let edge = edge + 1
end
meas tran vcmo_mean avg vcmo from=42u to=62u
meas tran vcmi_mean avg v(xadc.vcmi) from=42u to=62u
meas tran vcmi_max max v(xadc.vcmi) from=42u to=62u
meas tran vcmi_min min v(xadc.vcmi) from=42u to=62u
let vcmo_error_mv = 1000*(vcmo_mean - v(vdd)[length(time) - 1]/2)
let vcmi_excursion_mv = 1000*max(vcmi_max - vcmi_mean, vcmi_mean - vcmi_min)
print settle_us vcmo_error_mv vcmi_excursion_mv
.endc
.end
