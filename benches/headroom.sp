Vistrel headroom: OTA and bias device margins and OTA open-loop gain at the phi2 operating point
.include ../spice/ota.spice

* SUPPLY, REFERENCES AND BIAS, with the supply pin, as in every DC and AC bench
.include fixtures/bias_dc.inc

* OTA IN PHI2, auto-zero open, 1.4 pF a side
XOTA inp inn outp outn cmfb az azb vbp vbpc vbnc vbn vdd 0 ota
VAZ az 0 0
VAZB azb 0 {vdd}
XLOADP outp 0 cap_cmim w=30.55u l=30.55u
XLOADN outn 0 cap_cmim w=30.55u l=30.55u

* DC CLOSURES, OPEN ABOVE A FEW MILLIHERTZ
* As in the loop bench, each node that holds charge in phi2 is tied through 1e15 H to the level
* that the switched circuit leaves on it. The input holds also sit on 1 F, so that at AC they are
* ground and the input sources alone drive the gates.
EINP inp_hold 0 vol='v(vcmi) - 0.01*(v(outp)-v(outn))'
EINN inn_hold 0 vol='v(vcmi) + 0.01*(v(outp)-v(outn))'
LINP inp_hold inp_dc 1e15
LINN inn_hold inn_dc 1e15
CINP inp_dc 0 1
CINN inn_dc 0 1
VINP inp inp_dc dc 0 ac 0.5
VINN inn inn_dc dc 0 ac 0.5 180
EAUX aux_hold 0 vol='(v(outp)+v(outn))/2'
LAUXP aux_hold xota.auxp 1e15
LAUXN aux_hold xota.auxn 1e15
ECMFB cmfb_hold 0 vol='(v(outp)+v(outn))/2 - v(vdd)/2 + v(vcmfb)'
LCMFB cmfb_hold cmfb 1e15

.nodeset v(ibias)=0.25 v(vcmfb)=0.25 v(vbn)=0.25 v(cmfb)=0.25 v(inp)=0.3 v(inn)=0.3
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xota.auxp)={vdd/2} v(xota.auxn)={vdd/2}

.control
op
let vcmi_error_mv = 1000*(v(vcmi) - 0.3)
let vcmo_error_mv = 1000*((v(outp)+v(outn))/2 - v(vdd)/2)
let vbnc_v = v(vbnc)
let vbpc_v = v(vbpc)
print vcmi_error_mv vcmo_error_mv vbnc_v vbpc_v
if abs(vcmi_error_mv) gt 5 or abs(vcmo_error_mv) gt 10
  echo "headroom: operating point outside the VCMI 5 mV or VCMO 10 mV window, no margin measured"
  quit
end

* DEVICE MARGINS, vds - vdsat from the model
* The auto-zero switches are off in phi2 and are left out. Diodes are printed but not judged,
* because their drain is their gate: in weak inversion at ff_hot their vgs falls to about vdsat.
let margin_mv = 1e9
set worst_device = none
foreach device xota.xmi1 xota.xmi2 xota.xmt xota.xmtp xota.xmtn xota.xmpcp xota.xmpcn xota.xmbtp xota.xmb1p xota.xmb2p xota.xmbtn xota.xmb1n xota.xmb2n xbias.xmpa xbias.xmpac xbias.xmpc xbias.xmpcc
  let vds_now = @n.{$device}.nsg13_lv_pmos[vds]
  let vdsat_now = @n.{$device}.nsg13_lv_pmos[vdss]
  let margin_now = 1000*(vds_now - vdsat_now)
  echo "device $device: vds $&vds_now V, vdsat $&vdsat_now V, margin $&margin_now mV"
  if margin_now lt margin_mv
    let margin_mv = margin_now
    set worst_device = $device
  end
end
foreach device xota.xmncp xota.xmncn xota.xmsp xota.xmsn xota.xmblp2 xota.xmbln2 xota.xmap xota.xman xota.xmat xbias.xmcp xbias.xkp xbias.xmcq xbias.xmb xbias.xmrep
  let vds_now = @n.{$device}.nsg13_lv_nmos[vds]
  let vdsat_now = @n.{$device}.nsg13_lv_nmos[vdss]
  let margin_now = 1000*(vds_now - vdsat_now)
  echo "device $device: vds $&vds_now V, vdsat $&vdsat_now V, margin $&margin_now mV"
  if margin_now lt margin_mv
    let margin_mv = margin_now
    set worst_device = $device
  end
end
foreach device xbias.xmd xbias.xpa
  let vds_now = @n.{$device}.nsg13_lv_pmos[vds]
  let vdsat_now = @n.{$device}.nsg13_lv_pmos[vdss]
  let margin_now = 1000*(vds_now - vdsat_now)
  echo "diode $device: vds $&vds_now V, vdsat $&vdsat_now V, margin $&margin_now mV"
end
foreach device xota.xmblp1 xota.xmbln1 xbias.xmh xbias.xmm xbias.xma xbias.xmnc
  let vds_now = @n.{$device}.nsg13_lv_nmos[vds]
  let vdsat_now = @n.{$device}.nsg13_lv_nmos[vdss]
  let margin_now = 1000*(vds_now - vdsat_now)
  echo "diode $device: vds $&vds_now V, vdsat $&vdsat_now V, margin $&margin_now mV"
end
echo "smallest margin at $worst_device"
print margin_mv

* OPEN-LOOP GAIN
ac dec 10 10 100meg
let gain_db = db(v(outp) - v(outn))
meas ac a0_db find gain_db at=1k
.endc
.end
