Vistrel offset: converter offset at mid-scale, held-residue error, error per transfer and comparator offset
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
.param cycle=800n t0=2.0u
.csparam half={vdd/2}

* SUPPLY, REFERENCES AND BIAS CURRENT, the last three through their source impedances
* The supply is ideal: behind 1 ohm and 100 pF ngspice stopped at comparator strobes.
* Every source ramps from zero with the supply, so the operating point is the unpowered circuit.
VSUPPLY vdd 0 pwl(0 0 1u {vdd})
VGROUND vss 0 0
VREFP vrefp_source 0 pwl(0 0 1u 0.425)
RREFP vrefp_source vrefp 1k
VREFN vrefn_source 0 pwl(0 0 1u 0.175)
RREFN vrefn_source vrefn 1k
IBIAS vdd ibias pwl(0 0 1u 1u)
RBIAS vdd ibias 10meg
CBIAS vdd ibias 1p


* INPUT, zero differential at the nominal common mode
VINP vinp_source 0 pwl(0 0 1u 0.55)
VINN vinn_source 0 pwl(0 0 1u 0.55)
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* REQUESTS, driven by the bench in place of the sequencer
* A normal frame up to the bit 1 strobe, except that the first auto-zero after power-up lasts seven
* cycles, so that it reaches the value to which one-per-conversion auto-zeros converge: sample and
* auto-zero in cycles 0 to 8, input transfer in 9, clear and bit 1 strobe in 10, an empty C_IN
* transferred in 12, and from cycle 14 the integrator holds while the comparator strobes every 50 ns.
VSMP smp_r 0 pwl(0 0 {t0+0*cycle} 0 {t0+0*cycle+0.2n} {vdd} {t0+9*cycle} {vdd} {t0+9*cycle+0.2n} 0)
VBJN bjn_r 0 pwl(0 0 {t0+0*cycle} 0 {t0+0*cycle+0.2n} {vdd} {t0+9*cycle} {vdd} {t0+9*cycle+0.2n} 0)
VRST rst_r 0 pwl(0 0 {t0+0*cycle} 0 {t0+0*cycle+0.2n} {vdd} {t0+9*cycle} {vdd} {t0+9*cycle+0.2n} 0)
VZERO zero_r 0 pwl(0 0 {t0+0*cycle} 0 {t0+0*cycle+0.2n} {vdd} {t0+1*cycle} {vdd} {t0+1*cycle+0.2n} 0 {t0+8*cycle} 0 {t0+8*cycle+0.2n} {vdd} {t0+9*cycle} {vdd} {t0+9*cycle+0.2n} 0)
VAZ az_r 0 pwl(0 0 {t0+1*cycle} 0 {t0+1*cycle+0.2n} {vdd} {t0+8*cycle} {vdd} {t0+8*cycle+0.2n} 0)
VJOIN join_r 0 pwl(0 0 {t0+9*cycle} 0 {t0+9*cycle+0.2n} {vdd} {t0+10*cycle} {vdd} {t0+10*cycle+0.2n} 0)
VCLR clr_r 0 pwl(0 0 {t0+10*cycle} 0 {t0+10*cycle+0.2n} {vdd} {t0+12*cycle} {vdd} {t0+12*cycle+0.2n} 0)
VBOT bot_r 0 pwl(0 0 {t0+10*cycle} 0 {t0+10*cycle+0.2n} {vdd} {t0+12*cycle} {vdd} {t0+12*cycle+0.2n} 0)
VSTR str_r 0 pwl(0 0 {t0+9*cycle} 0 {t0+9*cycle+0.2n} {vdd} {t0+10*cycle} {vdd} {t0+10*cycle+0.2n} 0 {t0+12*cycle} 0 {t0+12*cycle+0.2n} {vdd} {t0+13*cycle} {vdd} {t0+13*cycle+0.2n} 0)
VAVC avc_r 0 pwl(0 0 {t0+12*cycle} 0 {t0+12*cycle+0.2n} {vdd} {t0+13*cycle} {vdd} {t0+13*cycle+0.2n} 0)
VPRE pre_r 0 pwl(0 0 {t0+10*cycle} 0 {t0+10*cycle+0.2n} {vdd} {t0+11*cycle} {vdd} {t0+11*cycle+0.2n} 0 {t0+14*cycle} 0 {t0+14*cycle+0.2n} {vdd})
VSHR shr_r 0 0
VCRS crs_r 0 0
VCMA cma_r 0 pulse(0 {vdd} {t0-2*cycle} 0.2n 0.2n {cycle-0.2n} {2*cycle})
VCMB cmb_r 0 pulse(0 {vdd} {t0-cycle} 0.2n 0.2n {cycle-0.2n} {2*cycle})
VSTROBE strobe_first 0 pwl(0 0 {t0+10.5*cycle} 0 {t0+10.5*cycle+0.2n} {vdd} {t0+11*cycle} {vdd} {t0+11*cycle+0.2n} 0)
VSTROBES strobe_r strobe_first pulse(0 {vdd} {t0+14*cycle+0.3u} 0.2n 0.2n 24.6n 50n)

* CONVERTER
XADC vinp vinn vrefp vrefn ibias smp_r bjn_r bot_r rst_r az_r zero_r join_r clr_r shr_r str_r crs_r avc_r cma_r cmb_r
+ pre_r strobe_r decision decisionb vdd vss vistrel
CWDECISION decision vss 5f

* RESIDUE RAMP FOR THE COMPARATOR, a test current into the virtual grounds
* 16 nA for 0.25 us takes the residue 4 mV down, -4 nA for 2 us brings it 8 mV up and 4 nA takes it
* back, 0.2 mV a strobe. The trip points of both ramps are averaged, so the preamplifier lag cancels.
IRAMPP 0 xadc.xcore.vgp pwl(0 0 {t0+14*cycle} 0 {t0+14*cycle+10n} 16n {t0+14*cycle+0.25u} 16n {t0+14*cycle+0.26u} -4n
+ {t0+14*cycle+2.25u} -4n {t0+14*cycle+2.26u} 4n {t0+14*cycle+4.25u} 4n {t0+14*cycle+4.26u} 0)
IRAMPN xadc.xcore.vgn 0 pwl(0 0 {t0+14*cycle} 0 {t0+14*cycle+10n} 16n {t0+14*cycle+0.25u} 16n {t0+14*cycle+0.26u} -4n
+ {t0+14*cycle+2.25u} -4n {t0+14*cycle+2.26u} 4n {t0+14*cycle+4.25u} 4n {t0+14*cycle+4.26u} 0)

.control
save v(xadc.outp) v(xadc.outn) v(decision) v(xadc.xcore.vgp) v(xadc.xcore.vgn)
tran 2n 17.45u 0 20n
let residue = v(xadc.outn) - v(xadc.outp)
* held residue at zero input before the bit 1 strobe, and after one empty transfer
meas tran residue_held find residue at=10.398u
meas tran residue_after find residue at=13.198u
let virtual_grounds = v(xadc.xcore.vgp) - v(xadc.xcore.vgn)
meas tran ota_input find virtual_grounds at=13.198u
* first decision of 1 on the way up and of 0 on the way down; the strobe that made it rose 50 ns or less before
meas tran flip_up when v(decision)=$&half rise=1 from=13.48u to=15.45u
meas tran flip_down when v(decision)=$&half fall=1 from=15.45u to=17.45u
let strobe_up = 13.5u + floor((flip_up - 13.5u)/50n)*50n
let strobe_down = 13.5u + floor((flip_down - 13.5u)/50n)*50n
meas tran trip_up find residue at=$&strobe_up
meas tran trip_down find residue at=$&strobe_down
* referred to the input through C_IN/C_OUT = 0.5
let hold_offset_mv = 2000*residue_held
let ota_offset_mv = 1000*ota_input
let transfer_error_mv = 2000*(residue_after - residue_held)
let comparator_offset_mv = 1000*(trip_up + trip_down)
let vos_mv = comparator_offset_mv - hold_offset_mv
print hold_offset_mv ota_offset_mv transfer_error_mv comparator_offset_mv vos_mv
.endc
.end
