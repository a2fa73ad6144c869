.control
* the loop deck's shunt, as in the model bench's copy of it
option rshunt=1e12
op
let vcmi_error_mv = 1000*(v(vcmi) - 0.3)
let vcmo_error_mv = 1000*((v(outp)+v(outn))/2 - v(vdd)/2)
if abs(vcmi_error_mv) gt 5 or abs(vcmo_error_mv) gt 10
  echo "error: operating point outside the VCMI 5 mV or VCMO 10 mV window, no noise measured"
  quit 1
end
* Up to 1 GHz, because the comparator samples the OTA output with no filter of its own. Noise below
* 20 kHz is left out: the auto-zero once per conversion takes it out, since every decision follows
* it by 4 to 18 us. Integrated from 1 Hz, the DC closures' low-frequency noise gave 1.03 mV at ff_hot
* against 0.24 mV from 20 kHz.
* The input named is the loop probe, since with the converter input (no AC value) the analysis'
* operating point did not converge.
noise v(outp, outn) vprobep dec 20 20k 1g
setplot noise2
let ota_noise_uv = 1e6*onoise_total
print ota_noise_uv
.endc
