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
* Rows at the LSB level, so the configuration's reltol of 1e-4 is relaxed for this deck
option reltol=1e-3
* Step control counts charges under 0.03 pC as 0.03 pC (ngspice's default floor is 0.01 pC). With
* 0.1 pC, runs stopped where the drivers' late edges draw current through the supply pin.
option chgtol=3e-14
echo "reltol = $reltol"
echo "chgtol = $chgtol"
save v(xadc.outp) v(xadc.outn) v(xadc.vcmi) v(vdd)
tran $&tstep $&tstop 0 $&tmax
rusage tranpoints accept rejected traniter trantime
let vcmo = (v(xadc.outp) + v(xadc.outn))/2
let vdd_final = v(vdd)[length(time) - 1]

* SETTLED LEVEL, the mean over the last conversion against VDD/2
let last_start = t0 + 2*conv
meas tran vcmo_mean avg vcmo from=$&last_start to=$&tstop
let vcmo_error_mv = 1000*(vcmo_mean - vdd_final/2)

* SETTLING, counted from the start of the supply ramp at time 0
* The start-up time is the first sample from which every later one lies within 10 mV of its final
* value, so the sample at time 0, with the supply still off, is never settled. Up to t0 the samples
* are an eighth of a cycle apart and held to the last conversion's mean. Each cycle of the first two
* conversions is read just before the clock edge that ends it and held to the same cycle of the last,
* because the CMFB's two capacitor sets leave a ripple from cycle to cycle.
let settled_from = -1
let points = floor(8*t0/cycle + 0.5)
let point = 0
while point le points
  let t_point = point*cycle/8
  meas tran level find vcmo at=$&t_point
  if abs(level - vcmo_mean) gt 0.01
    let settled_from = -1
  else
    if settled_from lt 0
      let settled_from = t_point
    end
  end
  let point = point + 1
end
let edge = 1
while edge le 50
  let t_end = t0 + edge*cycle - cycle/100
  let t_final = t_end + (2 - floor((edge - 1)/25))*conv
  meas tran level find vcmo at=$&t_end
  meas tran final find vcmo at=$&t_final
  if abs(level - final) gt 0.01
    let settled_from = -1
  else
    if settled_from lt 0
      let settled_from = t_end
    end
  end
  let edge = edge + 1
end
let settle_us = settled_from*1e6

* A second conversion that ends unsettled, or an output held at a rail, takes the whole run as its
* settling time. An output at a rail matches itself from cycle to cycle, so a last conversion more
* than 50 mV from VDD/2, outside the level that the CMFB holds, counts as never settled. Smaller
* level errors are judged by vcmo_error_mv alone.
if settled_from lt 0
  echo "startup: output common mode still moving at the end of the second conversion, taken as never settled"
  let settle_us = tstop*1e6
end
if abs(vcmo_error_mv) gt 50
  echo "startup: output common mode far from VDD/2 in the last conversion, taken as never settled"
  let settle_us = tstop*1e6
end
print settle_us vcmo_error_mv
.endc
.include fixtures/vcmi.inc
.end
