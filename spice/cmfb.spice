.subckt cmfb outp outn cmfb vcmfb cma cmab cmb cmbb vdd vss

* SENSE CAPACITORS
XCSP cmfb outp cap_cmim w=8.165u l=8.165u $ 100 fF, level shift between the outputs and the sink gates
XCSN cmfb outn cap_cmim w=8.165u l=8.165u $ as XCSP

* SET A, REFRESHED IN CMA AND CONNECTED IN CMB
* One capacitor of each pair is refreshed to vdd - vcmfb and the other to vss - vcmfb, so the
* joined pair holds vdd/2 - vcmfb with no divider.
XCHAP bottomap highap cap_cmim w=5.77u l=5.77u $ 50 fF halves the error each cycle
XCLAP bottomap lowap cap_cmim w=5.77u l=5.77u $ equal to XCHAP
XCHAN bottoman highan cap_cmim w=5.77u l=5.77u $ as XCHAP
XCLAN bottoman lowan cap_cmim w=5.77u l=5.77u $ as XCHAP
XMA1 highap cmab vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, at the rail
XMA2 lowap cma vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, at the rail
XMA3 bottomap cma vcmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ vcmfb below 0.35 V
XMA4 highan cmab vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA1
XMA5 lowan cma vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA2
XMA6 bottoman cma vcmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3
XMA7 highap cmb outp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ L=0.5u for lower Vth at mid-rail
XMA8 highap cmbb outp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L=0.5u for lower Vth at mid-rail
XMA9 lowap cmb outp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA7
XMA10 lowap cmbb outp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMA8
XMA11 highan cmb outn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA7
XMA12 highan cmbb outn vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMA8
XMA13 lowan cmb outn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA7
XMA14 lowan cmbb outn vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMA8
XMA15 bottomap cmb cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3
XMA16 bottoman cmb cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3

* SET B, REFRESHED IN CMB AND CONNECTED IN CMA
XCHBP bottombp highbp cap_cmim w=5.77u l=5.77u $ as XCHAP
XCLBP bottombp lowbp cap_cmim w=5.77u l=5.77u $ as XCHAP
XCHBN bottombn highbn cap_cmim w=5.77u l=5.77u $ as XCHAP
XCLBN bottombn lowbn cap_cmim w=5.77u l=5.77u $ as XCHAP
XMB1 highbp cmbb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA1
XMB2 lowbp cmb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA2
XMB3 bottombp cmb vcmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3
XMB4 highbn cmbb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA1
XMB5 lowbn cmb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA2
XMB6 bottombn cmb vcmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3
XMB7 highbp cma outp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA7
XMB8 highbp cmab outp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMA8
XMB9 lowbp cma outp vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA7
XMB10 lowbp cmab outp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMA8
XMB11 highbn cma outn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA7
XMB12 highbn cmab outn vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMA8
XMB13 lowbn cma outn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA7
XMB14 lowbn cmab outn vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMA8
XMB15 bottombp cma cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3
XMB16 bottombn cma cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3

.ends cmfb
