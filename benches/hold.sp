Vistrel hold: leakage of the C_DAC top plates and C_IN input plates after the first share
.param cycle=800n t0=1u
.param tshare={t0+0.25*cycle} thold={t0+1.5*cycle} tend={thold+4*cycle}
.csparam thold={thold}
.csparam tend={tend}
.csparam span={tend-thold}
.csparam tbefore={tshare-2n}
.csparam tshared={thold-0.25*cycle-12n}

.include fixtures/bias_dc.inc

* INPUT AT POSITIVE FULL SCALE, so the open input gates see their largest voltage
VINP vinp 0 0.8
VINN vinn 0 0.3

* SWITCH GATES, driven directly: precharge and clear until t0, share 1 with the far plates at VCMI,
* then hold with the C_IN bottom plates at VCMI and every other switch off, as between shares
.param topen={thold-0.25*cycle}
VPRE precharge 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} 0)
VFPL far_plates 0 pwl(0 0 {tshare-0.05*cycle} 0 {tshare-0.05*cycle+1n} {vdd} {topen-10n} {vdd} {topen-10n+1n} 0)
VSHR share 0 pwl(0 0 {tshare} 0 {tshare+1n} {vdd} {topen} {vdd} {topen+1n} 0)
XCORE vinp vinn vrefp vrefn vcmi outp outn outp outn vbp vbpc vbnc vbn vcmfb
+ 0 vdd 0 vdd vdd precharge 0 vdd 0 vdd precharge share far_plates 0 0 0
+ vdd 0 0 vdd vdd 0 core

.control
save v(xcore.tp) v(xcore.tn) v(xcore.fp) v(xcore.fn) v(xcore.ap) v(xcore.an)
tran 5n $&tend
let dac = v(xcore.tp) - v(xcore.tn)
let held = v(xcore.tp) - v(xcore.fp) - v(xcore.tn) + v(xcore.fn)
meas tran dac_before find dac at=$&tbefore
meas tran dac_shared find dac at=$&tshared
meas tran held_start find held at=$&thold
meas tran held_end find held at=$&tend
meas tran tp_start find v(xcore.tp) at=$&thold
meas tran tp_end find v(xcore.tp) at=$&tend
meas tran tn_start find v(xcore.tn) at=$&thold
meas tran tn_end find v(xcore.tn) at=$&tend
meas tran ap_start find v(xcore.ap) at=$&thold
meas tran ap_end find v(xcore.ap) at=$&tend
meas tran an_start find v(xcore.an) at=$&thold
meas tran an_end find v(xcore.an) at=$&tend
* currents into each 1 pF plate; the differential current is half the difference, and C_DAC
* loses its charge through either plate
let tp_pa = 1e12*1p*(tp_end - tp_start)/span
let tn_pa = 1e12*1p*(tn_end - tn_start)/span
let ap_pa = 1e12*1p*(ap_end - ap_start)/span
let an_pa = 1e12*1p*(an_end - an_start)/span
* share ratio C_IN/(C_IN + C_DAC) with the plate parasitics of both
let share_ratio = 1 - dac_shared/dac_before
let dac_leakage_pa = 1e12*1p*(held_end - held_start)/span/2
let input_leakage_pa = (ap_pa - an_pa)/2
print share_ratio dac_before tp_start tn_start ap_start an_start tp_pa tn_pa ap_pa an_pa dac_leakage_pa input_leakage_pa
.endc
.end
