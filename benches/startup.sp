Vistrel startup: output common mode after a supply ramp, clock and bias running
.include converter.inc
.include fixtures/clock.inc
.param tstop={t0+3*conv}
.csparam cycle={cycle} t0={t0} conv={conv} tstop={tstop} tstep={cycle/400} tmax={cycle/40}
.csparam settled={t0+2*conv} tend={tstop}

* INPUT, ramped with the supply over the first half of t0
VINP vinp_source 0 pwl(0 0 {t0/2} 0.6)
VINN vinn_source 0 pwl(0 0 {t0/2} 0.5)

.control
save v(xadc.outp) v(xadc.outn) v(xadc.vcmi) v(vdd)
tran $&tstep $&tstop 0 $&tmax
let vcmo = (v(xadc.outp) + v(xadc.outn))/2
let vdd_final = v(vdd)[length(time) - 1]

* SETTLED LEVEL, the mean over the last conversion against VDD/2
let last_start = t0 + 2*conv
meas tran vcmo_mean avg vcmo from=$&last_start to=$&tstop
let vcmo_error_mv = 1000*(vcmo_mean - vdd_final/2)

* SETTLING, each cycle of the first two conversions against the same cycle of the last
* Each cycle is read just before the clock edge that ends it. The CMFB's two capacitor sets leave
* a ripple from cycle to cycle, so a single final value would read that ripple as unsettled.
let settle_us = 0
let edge = 1
while edge le 50
  let t_end = t0 + edge*cycle - cycle/100
  let t_final = t_end + (2 - floor((edge - 1)/25))*conv
  meas tran level find vcmo at=$&t_end
  meas tran final find vcmo at=$&t_final
  if abs(level - final) gt 0.01
    let settle_us = t_end*1e6
  end
  let edge = edge + 1
end

* An output held at a rail matches itself from cycle to cycle, so a last conversion more than
* 50 mV from VDD/2, outside the level that the CMFB holds, counts as never settled and takes the
* whole run as its settling time. Smaller level errors are judged by vcmo_error_mv alone.
if abs(vcmo_error_mv) gt 50
  echo "startup: output common mode far from VDD/2 in the last conversion, taken as never settled"
  let settle_us = tstop*1e6
end
print settle_us vcmo_error_mv
.endc
.include fixtures/vcmi.inc
.end
