Vistrel overrange: +0.6 V and -0.6 V differential, each followed by a conversion at mid-scale
.include converter.inc

* LEVELS, over the range, then the centre of code 256
.param lv1=0.6 lv2={0.5/512} lv3=-0.6 lv4={0.5/512}
.csparam lv1={lv1}
.csparam lv2={lv2}
.csparam lv3={lv3}
.csparam lv4={lv4}
.param vcm=0.55

* FRAME, conversion k starts at t0 + 25 k cycles; conversion 0 warms the auto-zero up
.param cycle=800n t0=2.0u conv={25*cycle}
.param tin1={t0+conv-2*cycle} tin2={tin1+conv} tin3={tin2+conv} tin4={tin3+conv}
.param tend={t0+5*conv}
.csparam tend={tend}

* INPUT, one DC level a conversion, changed while the input gates are open; conversion 0 at zero
VINP vinp_source 0 pwl(0 0 1u {vcm} {tin1} {vcm} {tin1+10n} {vcm+lv1/2} {tin2} {vcm+lv1/2} {tin2+10n} {vcm+lv2/2}
+ {tin3} {vcm+lv2/2} {tin3+10n} {vcm+lv3/2} {tin4} {vcm+lv3/2} {tin4+10n} {vcm+lv4/2})
VINN vinn_source 0 pwl(0 0 1u {vcm} {tin1} {vcm} {tin1+10n} {vcm-lv1/2} {tin2} {vcm-lv1/2} {tin2+10n} {vcm-lv2/2}
+ {tin3} {vcm-lv2/2} {tin3+10n} {vcm-lv3/2} {tin4} {vcm-lv3/2} {tin4+10n} {vcm-lv4/2})
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* CLOCK
VCLOCK clock_source 0 pulse(0 {vdd} 0.4u 1n 1n 399n {cycle})
RCLOCK clock_source clk 1k
CCLOCK clk 0 10f

* CODE READ-OUT, bench side only
ACODE [c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] [c8 c7 c6 c5 c4 c3 c2 c1 c0] code_bridge
.model code_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
BCODE code 0 v=256*v(c8)+128*v(c7)+64*v(c6)+32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0)

* MEASUREMENTS, each code read in cycle 24 of its conversion; expected 511, 256, 0 and 256
.meas tran code_1 find v(code) at={t0+1*conv+24.5*cycle}
.meas tran code_2 find v(code) at={t0+2*conv+24.5*cycle}
.meas tran code_3 find v(code) at={t0+3*conv+24.5*cycle}
.meas tran code_4 find v(code) at={t0+4*conv+24.5*cycle}

.control
save v(code) v(xadc.vcmi) v(decision)
tran 2n $&tend 0 20n
echo "level_1 = $&lv1"
echo "level_2 = $&lv2"
echo "level_3 = $&lv3"
echo "level_4 = $&lv4"
meas tran vcmi_mean avg v(xadc.vcmi) from=22u to=$&tend
meas tran vcmi_max max v(xadc.vcmi) from=22u to=$&tend
meas tran vcmi_min min v(xadc.vcmi) from=22u to=$&tend
let vcmi_excursion_mv = 1000*max(vcmi_max-vcmi_mean, vcmi_mean-vcmi_min)
print vcmi_excursion_mv
.endc
.end
