Vistrel settle: integrator output at the normal end of phi2 against its final value, phi2 stretched tenfold
.include converter.inc

* CONDITIONS, the common mode changed between runs by alterparam
* A 0.45 V input makes the input transfer the largest step of the conversion.
.param vcm=0.55 vin=0.45 stretch=10

* CLOCK, the input transfer (cycle 4) and the first two steps (cycles 7 and 9) last stretch cycles
.param cycle=800n t0=2.0u
.param e5={t0+5*cycle+(stretch-1)*cycle}
.param e8={e5+3*cycle+(stretch-1)*cycle}
.param e10={e8+2*cycle+(stretch-1)*cycle}
VCLOCK clock_source 0 pwl(0 0
+ {0.4u} 0 {0.4u+1n} {vdd} {0.4u+400n} {vdd} {0.4u+401n} 0
+ {1.2u} 0 {1.2u+1n} {vdd} {1.2u+400n} {vdd} {1.2u+401n} 0
+ {t0} 0 {t0+1n} {vdd} {t0+400n} {vdd} {t0+401n} 0
+ {t0+0.8u} 0 {t0+0.8u+1n} {vdd} {t0+0.8u+400n} {vdd} {t0+0.8u+401n} 0
+ {t0+1.6u} 0 {t0+1.6u+1n} {vdd} {t0+1.6u+400n} {vdd} {t0+1.6u+401n} 0
+ {t0+2.4u} 0 {t0+2.4u+1n} {vdd} {t0+2.4u+400n} {vdd} {t0+2.4u+401n} 0
+ {t0+3.2u} 0 {t0+3.2u+1n} {vdd} {t0+3.2u+400n} {vdd} {t0+3.2u+401n} 0
+ {e5} 0 {e5+1n} {vdd} {e5+400n} {vdd} {e5+401n} 0
+ {e5+0.8u} 0 {e5+0.8u+1n} {vdd} {e5+0.8u+400n} {vdd} {e5+0.8u+401n} 0
+ {e5+1.6u} 0 {e5+1.6u+1n} {vdd} {e5+1.6u+400n} {vdd} {e5+1.6u+401n} 0
+ {e8} 0 {e8+1n} {vdd} {e8+400n} {vdd} {e8+401n} 0
+ {e8+0.8u} 0 {e8+0.8u+1n} {vdd} {e8+0.8u+400n} {vdd} {e8+0.8u+401n} 0
+ {e10} 0 {e10+1n} {vdd} {e10+400n} {vdd} {e10+401n} 0)
RCLOCK clock_source clk 1k
CCLOCK clk 0 10f

* INPUT
VINP vinp_source 0 pwl(0 0 1u {vcm+vin/2})
VINN vinn_source 0 pwl(0 0 1u {vcm-vin/2})
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

.control
* In a run whose transfers last ten cycles, the output one cycle into each transfer is compared with
* the transfer's final value: the output at the end of the long phase less the slow drift from
* leakage, which is taken from the phase's last 4 us and extrapolated back. Comparing with a separate
* run of normal length would also count the leakage of C_DAC over the longer frame at ff_hot.
save v(xadc.outp) v(xadc.outn)
set worst_set = 0
foreach common 0.45 0.65
  alterparam vcm = $common
  reset
  tran 2n 31.8u 0 20n
  let residue = v(xadc.outn) - v(xadc.outp)
  meas tran normal4 find residue at=5.998u
  meas tran drift4 find residue at=9.199u
  meas tran end4 find residue at=13.199u
  meas tran normal7 find residue at=15.598u
  meas tran drift7 find residue at=18.799u
  meas tran end7 find residue at=22.799u
  meas tran normal9 find residue at=24.398u
  meas tran drift9 find residue at=27.599u
  meas tran end9 find residue at=31.599u
  let final4 = end4 - (end4 - drift4)*7.201/4
  let final7 = end7 - (end7 - drift7)*7.201/4
  let final9 = end9 - (end9 - drift9)*7.201/4
  * referred to the input through C_IN/C_OUT = 0.5, one LSB = 1/512 V
  let worst = max($worst_set, max(abs(normal4 - final4), max(abs(normal7 - final7), abs(normal9 - final9)))*2*512)
  echo "input common mode $common V: $&normal4 $&normal7 $&normal9 V against $&final4 $&final7 $&final9 V"
  set worst_set = "$&worst"
end
let error_lsb = $worst_set
print error_lsb
.endc
.end
