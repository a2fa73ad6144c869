* SUPPLY PIN, as in fixtures/supply.inc: 1 ohm, 1 nH and 300 pF of decoupling
VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_source vdd_wire 1
LSUPPLY vdd_wire vdd 1n
VGROUND vss 0 0
CDECOUPLE vdd vss 300p

* CLOCK, RESET AND A DECISION PATTERN, through their source impedances; one conversion from t0
.param cycle=800n t0=1.2u conv={25*cycle}
.csparam t0={t0}
.csparam tend={t0+conv+0.5*cycle}
.csparam tlate={t0+conv+0.375*cycle}
.csparam tvalid={t0+conv-1.5*cycle}
.csparam tstop={t0+conv}
VCLOCK clock_source 0 pulse(0 {vdd} {t0-cycle} 1n 1n {cycle/2-1n} {cycle})
RCLOCK clock_source clk 1k
CCLOCK clk 0 20f
VRESET reset_source 0 pwl(0 0 {t0-0.25*cycle} 0 {t0-0.25*cycle+1n} {vdd})
RRESET reset_source rst_n 1k
CRESET rst_n 0 10f
VDECISION decision_source 0 pulse(0 {vdd} {t0-1.25*cycle} 1n 1n {2*cycle} {4*cycle})
RDECISION decision_source decision 1k
CDECISION decision 0 10f

* SEQUENCER, each request loaded by the inverter that drives its RC delay
XSEQ clk rst_n decision smp bjn bot rst az zero clr shr str crs avc cma cmb pre strobe
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss sequencer_gates
XLSMP smp_load smp vdd vss sg13g2_inv_1
XLBJN bjn_load bjn vdd vss sg13g2_inv_1
XLBOT bot_load bot vdd vss sg13g2_inv_1
XLRST rst_load rst vdd vss sg13g2_inv_1
XLAZ az_load az vdd vss sg13g2_inv_1
XLZERO zero_load zero vdd vss sg13g2_inv_1
XLCLR clr_load clr vdd vss sg13g2_inv_1
XLSHR shr_load shr vdd vss sg13g2_inv_1
XLSTR str_load str vdd vss sg13g2_inv_1
XLCRS crs_load crs vdd vss sg13g2_inv_1
XLAVC avc_load avc vdd vss sg13g2_inv_1
XLCMA cma_load cma vdd vss sg13g2_inv_1
XLCMB cmb_load cmb vdd vss sg13g2_inv_1
XLPRE pre_load pre vdd vss sg13g2_inv_1
XLSTROBE strobe_load strobe vdd vss sg13g2_inv_1
CWCODE8 code8 0 5f
CWCODE7 code7 0 5f
CWCODE6 code6 0 5f
CWCODE5 code5 0 5f
CWCODE4 code4 0 5f
CWCODE3 code3 0 5f
CWCODE2 code2 0 5f
CWCODE1 code1 0 5f
CWCODE0 code0 0 5f
CWVALID valid 0 5f

.control
echo "reltol = $reltol"
save i(vsupply) v(valid) v(vdd)
* A 20 ns step limit stopped the run at a clock edge (timestep too small); 5 ns does not.
tran 1n $&tend 0 5n
rusage tranpoints accept rejected traniter trantime
let end_time = time[length(time) - 1]
if end_time lt tlate
  echo "error: transient stopped at $&end_time s"
  quit 1
end
meas tran valid_high find v(valid) at=$&tvalid
meas tran supply_current avg i(vsupply) from=$&t0 to=$&tstop
let sequencer_uw = -1e6*supply_current*v(vdd)[length(time) - 1]
print valid_high sequencer_uw
.endc
