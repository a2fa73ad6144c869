Vistrel gap: non-overlap gap at the switch gates over the first 14 cycles of a conversion
.include converter.inc
.include fixtures/clock.inc
.param tend={t0+14*cycle-0.5*cycle}
.csparam tend={tend}
.csparam t0={t0}
.csparam cycle={cycle}

* INPUT, +0.1 V gives a subtract then an add in the first two steps
VINP vinp_source 0 pwl(0 0 1u 0.6)
VINN vinn_source 0 pwl(0 0 1u 0.5)

.control
* The gap row reads nanoseconds, so the configuration's reltol of 1e-4 is relaxed for this deck
option reltol=1e-3
echo "reltol = $reltol"
save v(vdd) v(xadc.smp) v(xadc.smpb) v(xadc.bjn_e) v(xadc.bjnb_e) v(xadc.bot_e) v(xadc.rst_e)
+ v(xadc.az) v(xadc.azb) v(xadc.zero) v(xadc.zerob) v(xadc.clr)
+ v(xadc.shr) v(xadc.fpl) v(xadc.str_e) v(xadc.crs_e) v(xadc.avc) v(xadc.cma) v(xadc.cmab) v(xadc.cmb) v(xadc.cmbb)
tran 1n $&tend 0 20n
rusage tranpoints accept rejected traniter trantime

* KINDS: 0 on when high, 1 on when low, 2 early copy on when high, 3 early copy on when low
set names = ( smp az zero clr shr avc cma cmb smpb azb zerob cmab cmbb bjn_e bot_e rst_e fpl str_e crs_e bjnb_e )
set kinds = ( 0 0 0 0 0 0 0 0 1 1 1 1 1 2 2 2 2 2 2 3 )
meas tran supply find v(vdd) at=$&t0
let threshold = supply/2
let gap_min = 1
let lead_min = 1
let gap_edges = 0
let lead_edges = 0

* RISING CLOCK EDGES THAT END CYCLES 0 TO 12
let edge = 1
while edge le 13
  let t_before = t0 + edge*cycle - 10n
  let t_after = t0 + edge*cycle + 100n
  let on_first = 1
  let off_last = 0
  let early_off_last = 0
  let normal_off_first = 1
  let ons = 0
  let offs = 0
  let early_offs = 0
  let normal_offs = 0
  let index = 1
  while index le 20
    set name = $names[$&index]
    set kind = $kinds[$&index]
    let crossing = -1
    let rising = 0
    meas tran level_before find v(xadc.$name) at=$&t_before
    meas tran level_after find v(xadc.$name) at=$&t_after
    if level_before lt threshold and level_after gt threshold
      meas tran crossing when v(xadc.$name)=$&threshold rise=1 from=$&t_before to=$&t_after
      let rising = 1
    end
    if level_before gt threshold and level_after lt threshold
      meas tran crossing when v(xadc.$name)=$&threshold fall=1 from=$&t_before to=$&t_after
    end
    if crossing gt 0
      let turns_on = rising
      if $kind eq 1 or $kind eq 3
        let turns_on = 1 - rising
      end
      if turns_on
        let ons = ons + 1
        let on_first = min(on_first, crossing)
      else
        let offs = offs + 1
        let off_last = max(off_last, crossing)
        if $kind ge 2
          let early_offs = early_offs + 1
          let early_off_last = max(early_off_last, crossing)
        else
          let normal_offs = normal_offs + 1
          let normal_off_first = min(normal_off_first, crossing)
        end
      end
    end
    let index = index + 1
  end
  if ons gt 0 and offs gt 0
    let gap_edges = gap_edges + 1
    let gap_min = min(gap_min, on_first - off_last)
  end
  if early_offs gt 0 and normal_offs gt 0
    let lead_edges = lead_edges + 1
    let lead_min = min(lead_min, normal_off_first - early_off_last)
  end
  let edge = edge + 1
end
let gap_ns = gap_min*1e9
let lead_ns = lead_min*1e9
print gap_edges lead_edges gap_ns lead_ns
.endc
.end
