Vistrel settle: integrator output at the normal end of phi2 against its final value, phi2 stretched tenfold
.include converter.inc

* CONDITIONS, the common mode changed between runs by alterparam
* A 0.45 V input makes the input transfer the largest step of the conversion.
.param vcm=0.55 vin=0.45 stretch=10

* CLOCK, the input transfer (cycle 4) and the first two steps (cycles 7 and 9) last stretch cycles
.param e5={t0+5*cycle+(stretch-1)*cycle}
.param e8={e5+3*cycle+(stretch-1)*cycle}
.param e10={e8+2*cycle+(stretch-1)*cycle}
.param high={cycle/2}
VCLOCK clock_source 0 pwl(0 0
+ {t0-2*cycle} 0 {t0-2*cycle+1n} {vdd} {t0-2*cycle+high} {vdd} {t0-2*cycle+high+1n} 0
+ {t0-cycle} 0 {t0-cycle+1n} {vdd} {t0-cycle+high} {vdd} {t0-cycle+high+1n} 0
+ {t0} 0 {t0+1n} {vdd} {t0+high} {vdd} {t0+high+1n} 0
+ {t0+cycle} 0 {t0+cycle+1n} {vdd} {t0+cycle+high} {vdd} {t0+cycle+high+1n} 0
+ {t0+2*cycle} 0 {t0+2*cycle+1n} {vdd} {t0+2*cycle+high} {vdd} {t0+2*cycle+high+1n} 0
+ {t0+3*cycle} 0 {t0+3*cycle+1n} {vdd} {t0+3*cycle+high} {vdd} {t0+3*cycle+high+1n} 0
+ {t0+4*cycle} 0 {t0+4*cycle+1n} {vdd} {t0+4*cycle+high} {vdd} {t0+4*cycle+high+1n} 0
+ {e5} 0 {e5+1n} {vdd} {e5+high} {vdd} {e5+high+1n} 0
+ {e5+cycle} 0 {e5+cycle+1n} {vdd} {e5+cycle+high} {vdd} {e5+cycle+high+1n} 0
+ {e5+2*cycle} 0 {e5+2*cycle+1n} {vdd} {e5+2*cycle+high} {vdd} {e5+2*cycle+high+1n} 0
+ {e8} 0 {e8+1n} {vdd} {e8+high} {vdd} {e8+high+1n} 0
+ {e8+cycle} 0 {e8+cycle+1n} {vdd} {e8+cycle+high} {vdd} {e8+cycle+high+1n} 0
+ {e10} 0 {e10+1n} {vdd} {e10+high} {vdd} {e10+high+1n} 0)
RCLOCK clock_source clk 1k
CCLOCK clk 0 10f
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* INPUT
VINP vinp_source 0 pwl(0 0 1u {vcm+vin/2})
VINN vinn_source 0 pwl(0 0 1u {vcm-vin/2})

* SAMPLE TIMES, each transfer at its normal end, 4 us before its stretched end, and at that end
.param tail=4u
.csparam normal4={t0+5*cycle-2n}
.csparam drift4={e5-tail-1n}
.csparam end4={e5-1n}
.csparam normal7={e5+3*cycle-2n}
.csparam drift7={e8-tail-1n}
.csparam end7={e8-1n}
.csparam normal9={e8+2*cycle-2n}
.csparam drift9={e10-tail-1n}
.csparam end9={e10-1n}
.csparam back={((stretch-1)*cycle+1n)/tail}
.csparam tend={e10+cycle/4}

.control
* In a run whose transfers last ten cycles, the output one cycle into each transfer is compared with
* the transfer's final value: the output at the end of the long phase less the slow drift from
* leakage, which is taken from the phase's last 4 us and extrapolated back. Comparing with a separate
* run of normal length would also count the leakage of C_DAC over the longer frame at ff_hot.
echo "reltol = $reltol"
save v(xadc.outp) v(xadc.outn)
set worst_set = 0
foreach common 0.45 0.65
  alterparam vcm = $common
  reset
  tran 2n $&tend 0 20n
  rusage tranpoints accept rejected traniter trantime
  let residue = v(xadc.outn) - v(xadc.outp)
  meas tran normal_4 find residue at=$&normal4
  meas tran drift_4 find residue at=$&drift4
  meas tran end_4 find residue at=$&end4
  meas tran normal_7 find residue at=$&normal7
  meas tran drift_7 find residue at=$&drift7
  meas tran end_7 find residue at=$&end7
  meas tran normal_9 find residue at=$&normal9
  meas tran drift_9 find residue at=$&drift9
  meas tran end_9 find residue at=$&end9
  let final_4 = end_4 - (end_4 - drift_4)*back
  let final_7 = end_7 - (end_7 - drift_7)*back
  let final_9 = end_9 - (end_9 - drift_9)*back
  * referred to the input through C_IN/C_OUT = 0.5, one LSB = 1/512 V
  let worst = max($worst_set, max(abs(normal_4 - final_4), max(abs(normal_7 - final_7), abs(normal_9 - final_9)))*2*512)
  echo "input common mode $common V: $&normal_4 $&normal_7 $&normal_9 V against $&final_4 $&final_7 $&final_9 V"
  set worst_set = "$&worst"
end
let error_lsb = $worst_set
print error_lsb
.endc
.end
