.param cycle=800n t0=2.0u

* INPUT, near mid-scale
VINP vinp_source 0 pwl(0 0 1u 0.56)
VINN vinn_source 0 pwl(0 0 1u 0.54)
RINP vinp_source vinp 1k
RINN vinn_source vinn 1k

* CLOCK
VCLOCK clock_source 0 pulse(0 {vdd} 0.4u 1n 1n 399n {cycle})
RCLOCK clock_source clk 1k
CCLOCK clk 0 10f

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
