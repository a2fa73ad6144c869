.include ../spice/vistrel.spice
.include ../spice/drivers.spice
.include ../benches/fixtures/supply.inc

* BENCH CLOCK, 1.25 MHz; conversion k starts at t0 + 25 k cycles
.param cycle=800n t0=2.0u conv={25*cycle}

* RESET, released a quarter cycle before the clock edge at t0 that starts the first conversion
VRESET reset_source 0 pwl(0 0 {t0-0.25*cycle} 0 {t0-0.25*cycle+1n} {vdd})
RRESET reset_source rst_n 1k
CRESET rst_n 0 10f

* SEQUENCER
AIN [clk rst_n decision] [clk_d rst_n_d decision_d] input_bridge
.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
ASEQ [clk_d rst_n_d decision_d] [smp_d bjn_d bot_d rst_d az_d zero_d clr_d shr_d str_d crs_d
+ avc_d cma_d cmb_d pre_d strobe_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d valid_d] sequencer_model
.model sequencer_model d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=0.2n
AREQ [smp_d bjn_d bot_d rst_d az_d zero_d clr_d shr_d str_d crs_d avc_d cma_d cmb_d pre_d strobe_d]
+ [smp_r bjn_r bot_r rst_r az_r zero_r clr_r shr_r str_r crs_r avc_r cma_r cmb_r pre_r strobe_r] request_bridge
.model request_bridge dac_bridge out_low=0 out_high={vdd} t_rise=0.15n t_fall=0.15n

* CONVERTER
XADC vinp vinn vrefp vrefn ibias smp_r bjn_r bot_r rst_r az_r zero_r clr_r shr_r str_r crs_r avc_r cma_r cmb_r
+ pre_r strobe_r decision decisionb vdd vss vistrel
CWDECISION decision vss 5f
