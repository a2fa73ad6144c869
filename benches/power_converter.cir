.include ../benches/fixtures/clock.inc

* FRAME, the second conversion is measured, after the supply, VCMI and the auto-zero have settled
.csparam settled={t0+conv}
.csparam tend={t0+2*conv}
.csparam tlate={t0+2*conv-cycle/8}
.csparam vrefp_level={vrefp}
.csparam vrefn_level={vrefn}

* INPUT, near mid-scale
VINP vinp_source 0 pwl(0 0 1u 0.56)
VINN vinn_source 0 pwl(0 0 1u 0.54)

.control
* The supply current is averaged over a conversion and no transistor flop runs here (the
* sequencer is in d_cosim), so the configuration's reltol of 1e-4 is relaxed for this part
option reltol=1e-3
* Step control counts charges under 0.03 pC as 0.03 pC (ngspice's default floor is 0.01 pC). With
* 0.1 pC, runs stopped where the drivers' late edges draw current through the supply pin.
option chgtol=3e-14
echo "reltol = $reltol"
echo "chgtol = $chgtol"
save i(vsupply) i(vrefp) i(vrefn) v(vdd) v(vrefp_source) v(vrefn_source)
tran 2n $&tend 0 20n
rusage tranpoints accept rejected traniter trantime
let end_time = time[length(time) - 1]
if end_time lt tlate
  echo "error: transient stopped at $&end_time s"
  quit 1
end
meas tran supply_current avg i(vsupply) from=$&settled to=$&tend
meas tran refp_current avg i(vrefp) from=$&settled to=$&tend
meas tran refn_current avg i(vrefn) from=$&settled to=$&tend
let supply_uw = -1e6*supply_current*v(vdd)[length(time) - 1]
let reference_uw = 1e6*(abs(refp_current*vrefp_level) + abs(refn_current*vrefn_level))
print supply_uw reference_uw
.endc
