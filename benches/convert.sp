Vistrel convert: six DC levels through the whole converter, sequencer in d_cosim
.include converter.inc
.include fixtures/clock.inc
.include fixtures/readout.inc

* LEVELS, centres of codes 26, 120, 215, 297, 392 and 486
.param lsb={1/512}
.param lv1={-0.5+26.5*lsb} lv2={-0.5+120.5*lsb} lv3={-0.5+215.5*lsb}
.param lv4={-0.5+297.5*lsb} lv5={-0.5+392.5*lsb} lv6={-0.5+486.5*lsb}
.csparam lv1={lv1}
.csparam lv2={lv2}
.csparam lv3={lv3}
.csparam lv4={lv4}
.csparam lv5={lv5}
.csparam lv6={lv6}
.param vcm=0.55

* FRAME, conversion k starts at t0 + 25 k cycles; conversion 0 warms the auto-zero up
.param tin1={t0+conv-2*cycle} tin2={tin1+conv} tin3={tin2+conv} tin4={tin3+conv} tin5={tin4+conv} tin6={tin5+conv}
.param tend={t0+7*conv} settled={t0+conv}
.csparam tend={tend}
.csparam settled={settled}

* INPUT, one DC level a conversion, changed while the input gates are open
VINP vinp_source 0 pwl(0 0 1u {vcm+lv1/2} {tin2} {vcm+lv1/2} {tin2+10n} {vcm+lv2/2} {tin3} {vcm+lv2/2} {tin3+10n} {vcm+lv3/2}
+ {tin4} {vcm+lv3/2} {tin4+10n} {vcm+lv4/2} {tin5} {vcm+lv4/2} {tin5+10n} {vcm+lv5/2} {tin6} {vcm+lv5/2} {tin6+10n} {vcm+lv6/2})
VINN vinn_source 0 pwl(0 0 1u {vcm-lv1/2} {tin2} {vcm-lv1/2} {tin2+10n} {vcm-lv2/2} {tin3} {vcm-lv2/2} {tin3+10n} {vcm-lv3/2}
+ {tin4} {vcm-lv3/2} {tin4+10n} {vcm-lv4/2} {tin5} {vcm-lv4/2} {tin5+10n} {vcm-lv5/2} {tin6} {vcm-lv5/2} {tin6+10n} {vcm-lv6/2})

* MEASUREMENTS, each code read in cycle 24 of its conversion
.meas tran code_1 find v(code) at={t0+1*conv+24.5*cycle}
.meas tran code_2 find v(code) at={t0+2*conv+24.5*cycle}
.meas tran code_3 find v(code) at={t0+3*conv+24.5*cycle}
.meas tran code_4 find v(code) at={t0+4*conv+24.5*cycle}
.meas tran code_5 find v(code) at={t0+5*conv+24.5*cycle}
.meas tran code_6 find v(code) at={t0+6*conv+24.5*cycle}

.control
* Rows at the LSB level, so the configuration's reltol of 1e-4 is relaxed for this deck
option reltol=1e-3
* Step control counts charges under 0.03 pC as 0.03 pC (ngspice's default floor is 0.01 pC). With
* 0.1 pC, runs stopped where the drivers' late edges draw current through the supply pin.
option chgtol=3e-14
echo "reltol = $reltol"
echo "chgtol = $chgtol"
save v(code) v(xadc.vcmi)
tran 2n $&tend 0 20n
rusage tranpoints accept rejected traniter trantime
echo "level_1 = $&lv1"
echo "level_2 = $&lv2"
echo "level_3 = $&lv3"
echo "level_4 = $&lv4"
echo "level_5 = $&lv5"
echo "level_6 = $&lv6"
.endc
.include fixtures/vcmi.inc
.end
