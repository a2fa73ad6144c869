.param vdd=1.2
.param cycle=800n t0=2.0u

* SUPPLY AND REFERENCES, through their source impedances
* Every source ramps from zero with the supply, so the operating point is the unpowered circuit.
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

* INPUT, near mid-scale
VINP vinp_source 0 pwl(0 0 1u 0.56)
VINN vinn_source 0 pwl(0 0 1u 0.54)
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
.model sequencer_model d_cosim simulation="ROOT/build/cosim/sequencer_cosim.so" delay=0.2n
AREQ [smp_d bjn_d bot_d rst_d az_d zero_d join_d clr_d shr_d str_d crs_d avc_d cma_d cmb_d pre_d strobe_d]
+ [smp_r bjn_r bot_r rst_r az_r zero_r join_r clr_r shr_r str_r crs_r avc_r cma_r cmb_r pre_r strobe_r] request_bridge
.model request_bridge dac_bridge out_low=0 out_high={vdd} t_rise=0.15n t_fall=0.15n

* CONVERTER
XADC vinp vinn vrefp vrefn ibias smp_r bjn_r bot_r rst_r az_r zero_r join_r clr_r shr_r str_r crs_r avc_r cma_r cmb_r
+ pre_r strobe_r decision decisionb vdd vss vistrel
CWDECISION decision vss 5f


.control
save i(vsupply) i(vrefp) i(vrefn) v(vdd) v(vrefp_source) v(vrefn_source)
tran 2n 42u 0 20n
let end_time = time[length(time) - 1]
if end_time lt 41.9u
  echo "error: transient stopped at $&end_time s"
  quit 1
end
* second conversion, after the supply, VCMI and the auto-zero have settled
meas tran supply_current avg i(vsupply) from=22u to=42u
meas tran refp_current avg i(vrefp) from=22u to=42u
meas tran refn_current avg i(vrefn) from=22u to=42u
let supply_uw = -1e6*supply_current*v(vdd)[length(time) - 1]
let reference_uw = 1e6*(abs(refp_current*0.425) + abs(refn_current*0.175))
print supply_uw reference_uw
.endc
