Vistrel offset: converter offset at zero differential input, read from the code and the final residue
.include converter.inc
.include fixtures/clock.inc
.include fixtures/readout.inc

* FRAME, conversion 0 warms the auto-zero up and conversion 1 is measured
* The run stops in cycle 23 of conversion 1, once the code register has loaded at its start.
.param measured={t0+conv} tend={measured+23.75*cycle}
.param gain=0.5 lsb={1/512}
.csparam cycle={cycle}
.csparam measured={measured}
.csparam conv={conv}
.csparam tend={tend}
.csparam time_step={cycle/400}
.csparam longest_step={cycle/40}
.csparam gain={gain}
.csparam lsb={lsb}

* INPUT, zero differential at the nominal common mode
VINP vinp_source 0 pwl(0 0 {t0/2} 0.55)
VINN vinn_source 0 pwl(0 0 {t0/2} 0.55)

* READING THE OFFSET
* After the eighth transfer the integrator holds R = gain*(vin - dac + E). Here dac is the sum of the
* ideal steps chosen by bits 1 to 8, (code - b9 + 1)/512 - 0.5 V, and E is every error of the
* integrator referred to the input: held residue, pedestal and offset of each transfer, and the real
* share ratios. With vin = 0, E = R/gain + dac comes from the code and the residue left on C_OUT after
* the last decision, to microvolts. Each bit is 1 when its residue lies above the comparator's
* threshold, so the offset is vos = threshold/gain - E, and the threshold is seen only through the nine
* decisions: it lies above every residue decided 0 and below every residue decided 1. That bracket is
* about one LSB wide (threshold_bracket_mv) and its midpoint is used. The residue therefore resolves the
* integrator's part of vos far below one LSB, while the comparator's part, and so vos itself, is known
* only to half the bracket (about +/-0.5 LSB, 0.98 mV), which is no better than the code alone gives.

.control
* Rows at the LSB level, so the configuration's reltol of 1e-4 is relaxed for this deck
option reltol=1e-3
* Step control counts charges under 0.03 pC as 0.03 pC (ngspice's default floor is 0.01 pC). With
* 0.1 pC, runs stopped where the drivers' late edges draw current through the supply pin.
option chgtol=3e-14
echo "reltol = $reltol"
echo "chgtol = $chgtol"
save v(xadc.outp) v(xadc.outn) v(code)
tran $&time_step $&tend 0 $&longest_step
rusage tranpoints accept rejected traniter trantime
let residue = v(xadc.outn) - v(xadc.outp)

* residues seen by the nine strobes, 0.05 cycle before each strobe edge
let at_1 = measured + 5.45*cycle
let at_2 = measured + 8.45*cycle
let at_3 = measured + 10.45*cycle
let at_4 = measured + 12.45*cycle
let at_5 = measured + 14.45*cycle
let at_6 = measured + 16.45*cycle
let at_7 = measured + 18.45*cycle
let at_8 = measured + 20.45*cycle
let at_9 = measured + 22.45*cycle
meas tran residue_1 find residue at=$&at_1
meas tran residue_2 find residue at=$&at_2
meas tran residue_3 find residue at=$&at_3
meas tran residue_4 find residue at=$&at_4
meas tran residue_5 find residue at=$&at_5
meas tran residue_6 find residue at=$&at_6
meas tran residue_7 find residue at=$&at_7
meas tran residue_8 find residue at=$&at_8
meas tran residue_9 find residue at=$&at_9

* code and the residue left after the last decision, in the measured and the first conversion
let at_final = measured + 23.5*cycle
let at_code = measured + 23.5*cycle
let at_first_final = measured - conv + 23.5*cycle
let at_first_code = measured - conv + 24.5*cycle
meas tran residue_final find residue at=$&at_final
meas tran code_read find v(code) at=$&at_code
meas tran first_residue_final find residue at=$&at_first_final
meas tran first_code_read find v(code) at=$&at_first_code
let bits = floor(code_read/2^(8 - vector(9)))
let decisions = bits - 2*floor(bits/2)
let first_bits = floor(first_code_read/2^(8 - vector(9)))
let first_decisions = first_bits - 2*floor(first_bits/2)
let residues = vector(9)
let residues[0] = residue_1
let residues[1] = residue_2
let residues[2] = residue_3
let residues[3] = residue_4
let residues[4] = residue_5
let residues[5] = residue_6
let residues[6] = residue_7
let residues[7] = residue_8
let residues[8] = residue_9

* threshold bracket and offset
let below = vecmax(residues - 2*decisions)
let above = vecmin(residues + 2*(1 - decisions))
let dac = (code_read - decisions[8] + 1)*lsb - 0.5
let first_dac = (first_code_read - first_decisions[8] + 1)*lsb - 0.5
let output_code = code_read
let hold_offset_mv = 1000*residue_1/gain
let integrator_error_mv = 1000*(residue_final/gain + dac)
let first_integrator_error_mv = 1000*(first_residue_final/gain + first_dac)
let comparator_offset_mv = 1000*(below + above)/(2*gain)
let threshold_bracket_mv = 1000*(above - below)/gain
let kick_mv = 1000*(residue_final - residue_9)/gain
let vos_mv = comparator_offset_mv - integrator_error_mv
if below < -0.5 | above > 0.5 | code_read < 0 | code_read > 511
  echo "Error: the nine decisions do not bracket the comparator threshold"
else
  print output_code hold_offset_mv integrator_error_mv first_integrator_error_mv comparator_offset_mv
  print threshold_bracket_mv kick_mv vos_mv
end
.endc
.end
