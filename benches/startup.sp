Vistrel startup: output common mode after a supply ramp, clock and bias running
.include ../spice/vistrel.spice
.include ../spice/core.spice
.include ../spice/drivers.spice
.include ../spice/switches.spice
.include ../spice/caps.spice
.include ../spice/ota.spice
.include ../spice/cmfb.spice
.include ../spice/bias.spice
.include ../spice/comparator.spice
.include ../build/spice/nonoverlap.spice
.param vdd=1.2
.param cycle=800n t0=2.0u

* SUPPLY AND REFERENCES, through their source impedances
* Every source ramps from zero with the supply in 1 us, with no initial condition anywhere.
VSUPPLY vdd_source 0 pwl(0 0 1u {vdd})
RSUPPLY vdd_source vdd 1
CSUPPLY vdd vss 100p
VGROUND vss 0 0
VREFP vrefp_source 0 pwl(0 0 1u 0.425)
RREFP vrefp_source vrefp 1k
VREFN vrefn_source 0 pwl(0 0 1u 0.175)
RREFN vrefn_source vrefn 1k
IBIAS vdd ibias pwl(0 0 1u 1u)
RBIAS vdd ibias 10meg
CBIAS vdd ibias 1p

* INPUT
VINP vinp_source 0 pwl(0 0 1u 0.6)
VINN vinn_source 0 pwl(0 0 1u 0.5)
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* CLOCK AND RESET
VCLOCK clock_source 0 pulse(0 {vdd} 0.4u 1n 1n 399n {cycle})
RCLOCK clock_source clk 1k
CCLOCK clk 0 10f
VRESET reset_source 0 pwl(0 0 1.8u 0 1.801u {vdd})
RRESET reset_source rst_n 1k
CRESET rst_n 0 10f

* SEQUENCER
AIN [clk rst_n decision] [clk_d rst_n_d decision_d] input_bridge
.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
ASEQ [clk_d rst_n_d decision_d] [smp_d bjn_d bot_d rst_d az_d zero_d join_d clr_d shr_d str_d crs_d
+ avc_d cma_d cmb_d pre_d strobe_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d valid_d] sequencer_model
.model sequencer_model d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=0.2n
AREQ [smp_d bjn_d bot_d rst_d az_d zero_d join_d clr_d shr_d str_d crs_d avc_d cma_d cmb_d pre_d strobe_d]
+ [smp_r bjn_r bot_r rst_r az_r zero_r join_r clr_r shr_r str_r crs_r avc_r cma_r cmb_r pre_r strobe_r] request_bridge
.model request_bridge dac_bridge out_low=0 out_high={vdd} t_rise=0.15n t_fall=0.15n

* CONVERTER
XADC vinp vinn vrefp vrefn ibias smp_r bjn_r bot_r rst_r az_r zero_r join_r clr_r shr_r str_r crs_r avc_r cma_r cmb_r
+ pre_r strobe_r decision decisionb vdd vss vistrel
CWDECISION decision vss 5f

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
