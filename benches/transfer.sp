Vistrel transfer: held residue at zero input and the error of one transfer of an empty C_IN
.include ../spice/vistrel.spice
.include ../spice/drivers.spice
.param cycle=800n t0=2.0u tend={t0+14*cycle} edge={cycle/4000} gain=0.5
.csparam cycle={cycle}
.csparam t0={t0}
.csparam tend={tend}
.csparam time_step={cycle/400}
.csparam longest_step={cycle/40}
.csparam gain={gain}

.include fixtures/supply.inc

* INPUT, zero differential at the nominal common mode
VINP vinp_source 0 pwl(0 0 {t0/2} 0.55)
VINN vinn_source 0 pwl(0 0 {t0/2} 0.55)
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* REQUESTS, driven by the bench in place of the sequencer
* The first auto-zero after power-up lasts seven cycles, which reaches the value that one auto-zero
* a conversion converges to. Sample and auto-zero in cycles 0 to 8, input transfer in 9, clear in 10
* and 11 with the bit 1 strobe late in 10, an empty C_IN transferred in 12, and a hold in 13.
VSMP smp_r 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+9*cycle} {vdd} {t0+9*cycle+edge} 0)
VBJN bjn_r 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+9*cycle} {vdd} {t0+9*cycle+edge} 0)
VRST rst_r 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+9*cycle} {vdd} {t0+9*cycle+edge} 0)
VZERO zero_r 0 pwl(0 0 {t0} 0 {t0+edge} {vdd} {t0+cycle} {vdd} {t0+cycle+edge} 0 {t0+8*cycle} 0 {t0+8*cycle+edge} {vdd}
+ {t0+9*cycle} {vdd} {t0+9*cycle+edge} 0)
VAZ az_r 0 pwl(0 0 {t0+cycle} 0 {t0+cycle+edge} {vdd} {t0+8*cycle} {vdd} {t0+8*cycle+edge} 0)
VCLR clr_r 0 pwl(0 0 {t0+10*cycle} 0 {t0+10*cycle+edge} {vdd} {t0+12*cycle} {vdd} {t0+12*cycle+edge} 0)
VBOT bot_r 0 pwl(0 0 {t0+10*cycle} 0 {t0+10*cycle+edge} {vdd} {t0+12*cycle} {vdd} {t0+12*cycle+edge} 0)
VSTR str_r 0 pwl(0 0 {t0+9*cycle} 0 {t0+9*cycle+edge} {vdd} {t0+10*cycle} {vdd} {t0+10*cycle+edge} 0
+ {t0+12*cycle} 0 {t0+12*cycle+edge} {vdd} {t0+13*cycle} {vdd} {t0+13*cycle+edge} 0)
VAVC avc_r 0 pwl(0 0 {t0+9*cycle} 0 {t0+9*cycle+edge} {vdd} {t0+10*cycle} {vdd} {t0+10*cycle+edge} 0
+ {t0+12*cycle} 0 {t0+12*cycle+edge} {vdd} {t0+13*cycle} {vdd} {t0+13*cycle+edge} 0)
VPRE pre_r 0 pwl(0 0 {t0+10*cycle} 0 {t0+10*cycle+edge} {vdd} {t0+11*cycle} {vdd} {t0+11*cycle+edge} 0)
VSTROBE strobe_r 0 pwl(0 0 {t0+10.5*cycle} 0 {t0+10.5*cycle+edge} {vdd} {t0+11*cycle} {vdd} {t0+11*cycle+edge} 0)
VSHR shr_r 0 0
VCRS crs_r 0 0

* CMFB sets alternate each cycle, but set A stays refreshed over the last auto-zero cycles, the
* output short and the input transfer (4 to 9), as the sequencer keeps it from cycle 24 to cycle 4.
* Both stay low while the supply ramps, as the sequencer's requests do in reset.
VCMA cma_r 0 pwl(0 0 {t0+0*cycle} 0 {t0+0*cycle+edge} {vdd} {t0+1*cycle} {vdd} {t0+1*cycle+edge} 0 {t0+2*cycle} 0 {t0+2*cycle+edge} {vdd} {t0+3*cycle} {vdd} {t0+3*cycle+edge} 0 {t0+4*cycle} 0 {t0+4*cycle+edge} {vdd} {t0+10*cycle} {vdd} {t0+10*cycle+edge} 0 {t0+11*cycle} 0 {t0+11*cycle+edge} {vdd} {t0+12*cycle} {vdd} {t0+12*cycle+edge} 0 {t0+13*cycle} 0 {t0+13*cycle+edge} {vdd} {t0+14*cycle} {vdd} {t0+14*cycle+edge} 0)
VCMB cmb_r 0 pwl(0 0 {t0-1*cycle} 0 {t0-1*cycle+edge} {vdd} {t0+0*cycle} {vdd} {t0+0*cycle+edge} 0 {t0+1*cycle} 0 {t0+1*cycle+edge} {vdd} {t0+2*cycle} {vdd} {t0+2*cycle+edge} 0 {t0+3*cycle} 0 {t0+3*cycle+edge} {vdd} {t0+4*cycle} {vdd} {t0+4*cycle+edge} 0 {t0+10*cycle} 0 {t0+10*cycle+edge} {vdd} {t0+11*cycle} {vdd} {t0+11*cycle+edge} 0 {t0+12*cycle} 0 {t0+12*cycle+edge} {vdd} {t0+13*cycle} {vdd} {t0+13*cycle+edge} 0)

* CONVERTER
XADC vinp vinn vrefp vrefn ibias smp_r bjn_r bot_r rst_r az_r zero_r clr_r shr_r str_r crs_r avc_r cma_r cmb_r
+ pre_r strobe_r decision decisionb vdd vss vistrel
CWDECISION decision vss 5f

.control
echo "reltol = $reltol"
save v(xadc.outp) v(xadc.outn) v(xadc.xcore.vgp) v(xadc.xcore.vgn)
tran $&time_step $&tend 0 $&longest_step
rusage tranpoints accept rejected traniter trantime
let residue = v(xadc.outn) - v(xadc.outp)
let virtual_grounds = v(xadc.xcore.vgp) - v(xadc.xcore.vgn)

* held residue after the bit 1 strobe, and after one empty transfer, each late in a hold cycle
let at_held = t0 + 11.95*cycle
let at_after = t0 + 13.95*cycle
meas tran residue_held find residue at=$&at_held
meas tran residue_after find residue at=$&at_after
meas tran ota_input find virtual_grounds at=$&at_after

* referred to the input through C_IN/C_OUT
let hold_offset_mv = 1000*residue_held/gain
let ota_offset_mv = 1000*ota_input
let transfer_error_mv = 1000*(residue_after - residue_held)/gain
print hold_offset_mv ota_offset_mv transfer_error_mv
.endc
.end
