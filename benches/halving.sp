Vistrel halving: the step ratio of eight shares of C_DAC into a cleared C_IN, extracted core
* The bias is included for signoff/core.toml, which lists the core alone; signoff/vistrel.toml
* lists it and replaces this copy.
.include ../spice/bias.spice

* SUPPLY, REFERENCES AND BIAS, with the supply pin, as in every DC and AC bench
.include fixtures/bias_dc.inc

* INPUT at the nominal common mode; the input gates stay open
VINP vinp 0 0.55
VINN vinn 0 0.55

* FRAME, as the converter's from the precharge: precharge in cycles 0 to 3, while the input plates
* and the bottom plates sit at VCMI (where the input transfer leaves them), clear in 5, share k in
* cycle 4 + 2k and C_IN emptied in the cycle after it, the input plates to VCMI and the bottom plates
* to VCMI in place of the virtual ground, while C_DAC holds.
.param cycle=800n t0=1u tend={t0+21*cycle}
* EDGES, as the drivers make them (gap bench): every phase rises 8 ns after the clock edge, an early
* copy falls 0.5 ns after it and a normal phase 2 ns after it, each edge 0.2 ns long
.param rise=8n early=0.5n late=2n edge=0.2n
.csparam cycle={cycle}
.csparam t0={t0}
.csparam tend={tend}

* rst_e, early: precharge, cycles 0 to 3, on from the operating point
VRST rst_e 0 pwl(0 {vdd} {t0+4*cycle+early} {vdd} {t0+4*cycle+early+edge} 0)
* clr, normal: cycle 5
VCLR clr 0 pwl(0 0 {t0+5*cycle+rise} 0 {t0+5*cycle+rise+edge} {vdd} {t0+6*cycle+late} {vdd}
+ {t0+6*cycle+late+edge} 0)
* bot_e, early: cycles 0 to 4 from the operating point, then every cycle, since the bottom plates
* go to VCMI in the share and, in place of the virtual ground, in the transfer, and their switch
* opens at every edge
VBOT0 bot0 0 pwl(0 {vdd} {t0+5*cycle+early} {vdd} {t0+5*cycle+early+edge} 0)
VBOTS bots 0 pulse(0 {vdd} {t0+5*cycle+rise} {edge} {edge} {cycle-rise+early-edge} {cycle})
BBOT bot_e 0 v=v(bot0)+v(bots)
* shr, normal, and fpl, its early copy: cycles 6 to 20, even
VSHR shr 0 pulse(0 {vdd} {t0+6*cycle+rise} {edge} {edge} {cycle-rise+late-edge} {2*cycle})
VFPL fpl 0 pulse(0 {vdd} {t0+6*cycle+rise} {edge} {edge} {cycle-rise+early-edge} {2*cycle})
* avc, normal: cycles 0 to 4 from the operating point, then 7 to 21, odd
VAVC0 avc0 0 pwl(0 {vdd} {t0+5*cycle+late} {vdd} {t0+5*cycle+late+edge} 0)
VAVCS avcs 0 pulse(0 {vdd} {t0+7*cycle+rise} {edge} {edge} {cycle-rise+late-edge} {2*cycle})
BAVC avc 0 v=v(avc0)+v(avcs)

* CORE: input gates, join, auto-zero, output short and transfers off; CMFB set A refreshed
XCORE vinp vinn vrefp vrefn vcmi outp outn outp outn vbp vbpc vbnc vbn vcmfb
+ 0 vdd 0 vdd bot_e rst_e 0 vdd 0 vdd clr shr fpl 0 0 avc
+ vdd 0 0 vdd vdd 0 core

.nodeset v(ibias)=0.25 v(vcmfb)=0.25 v(vbn)=0.25 v(xcore.cmfb)=0.25 v(xcore.vgp)=0.3 v(xcore.vgn)=0.3
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xcore.xota.auxp)={vdd/2} v(xcore.xota.auxn)={vdd/2}

.control
save v(xcore.tp) v(xcore.tn) v(xcore.fp) v(xcore.fn) v(xcore.ap) v(xcore.an)
tran 1n $&tend 0 10n
* held differential precharge across the two C_DACs, at the end of cycle 3
let at = t0 + 4*cycle - 10n
let held = v(xcore.tp) - v(xcore.fp) - v(xcore.tn) + v(xcore.fn)
meas tran precharge find held at=$&at
* differential plate voltage at the end of share k, 10 ns before the edge that ends its cycle
let shared = vector(8)
let k = 1
while k le 8
  let at = t0 + (5 + 2*k)*cycle - 10n
  meas tran plate_p find v(xcore.tp) at=$&at
  meas tran plate_n find v(xcore.tn) at=$&at
  let shared[k-1] = plate_p - plate_n
  let k = k + 1
end
let share1_ratio = shared[0]/precharge
let ratio2 = shared[1]/shared[0]
let ratio3 = shared[2]/shared[1]
let ratio4 = shared[3]/shared[2]
let ratio5 = shared[4]/shared[3]
let ratio6 = shared[5]/shared[4]
let ratio7 = shared[6]/shared[5]
let ratio8 = shared[7]/shared[6]
let worst = max(abs(ratio2 - 0.5), abs(ratio3 - 0.5))
let worst = max(worst, abs(ratio4 - 0.5))
let worst = max(worst, abs(ratio5 - 0.5))
let worst = max(worst, abs(ratio6 - 0.5))
let halving_error_pct = 100*worst/0.5
let shared1_mv = 1000*shared[0]
let shared8_mv = 1000*shared[7]
print precharge shared1_mv shared8_mv share1_ratio ratio2 ratio3 ratio4 ratio5 ratio6 ratio7 ratio8
print halving_error_pct
.endc
.end
