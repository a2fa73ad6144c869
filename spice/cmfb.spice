.subckt cmfb outp outn cmfb vcmfb cma cmab cmb cmbb vdd vss

* SENSE CAPACITORS
XCSP cmfb outp cap_cmim w=8.165u l=8.165u $ 100 fF, level shift between the outputs and the sink gates
XCSN cmfb outn cap_cmim w=8.165u l=8.165u $ as XCSP

* SWITCHES BESIDE THE OUTPUTS
* In each phase an off switch of the other set stands between an output and a rail or a node
* held at a rail, with 0.66 V across it at 105 C. An NMOS there with its gate and source at vss
* leaks several nS onto the output (9 dB of loop gain at ff_hot), so every such NMOS is a T-switch
* whose middle node an NMOS from vdd, gated by the other phase, pulls up while it is off. The half
* next to the output then sees -0.66 V of Vgs. The phases do not overlap, so the pull-up never
* fights the switch. NMOS gates on the output side are short, because an on NMOS of
* 0.5u by 0.5u draws 0.26 nS of gate tunnelling current from its channel at 105 C.

* SET A, REFRESHED IN CMA AND CONNECTED IN CMB
* One capacitor of each pair is refreshed to vdd - vcmfb and the other to vss - vcmfb, so the
* joined pair holds vdd/2 - vcmfb with no divider.
XCHAP bottomap highap cap_cmim w=5.77u l=5.77u $ 50 fF halves the error each cycle
XCLAP bottomap lowap cap_cmim w=5.77u l=5.77u $ equal to XCHAP
XCHAN bottoman highan cap_cmim w=5.77u l=5.77u $ as XCHAP
XCLAN bottoman lowan cap_cmim w=5.77u l=5.77u $ as XCHAP
XMA1 highap cmab vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ long and narrow: 0.004 nS at ff_hot when off with outp across it, where 0.5u by 0.13u leaked 2 nS
XMA2 lowap cma sinkap vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, at the rail; T-switch half on the capacitor side
XMA17 sinkap cma vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA2, T-switch half on the rail side
XMA19 vdd cmb sinkap vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ as XMA23
XMA3 bottomap cma vcmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ vcmfb below 0.35 V
XMA4 highan cmab vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ as XMA1
XMA5 lowan cma sinkan vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA2
XMA18 sinkan cma vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA17
XMA20 vdd cmb sinkan vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ as XMA23
XMA6 bottoman cma vcmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3
XMA7 highap cmb outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ short, gate 0.66 V below outp when off
XMA8 highap cmbb outp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 150 to 190 kohm with its NMOS at mid-rail at ss_cold; little gate area on outp
XMA9 lowap cmb passap vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ T-switch half on the capacitor side
XMA21 passap cmb outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ T-switch half on the output side, as XMA7
XMA23 vdd cma passap vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ on in the other phase, so passap sits near vdd - Vth while XMA9 is off; minimum, because its Vgs is -0.66 V while the switch is on
XMA10 lowap cmbb outp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA8
XMA11 highan cmb outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA7
XMA12 highan cmbb outn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA8
XMA13 lowan cmb passan vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA9
XMA22 passan cmb outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA21
XMA24 vdd cma passan vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ as XMA23
XMA14 lowan cmbb outn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA8
XMA15 bottomap cmb cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3
XMA16 bottoman cmb cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3

* SET B, REFRESHED IN CMB AND CONNECTED IN CMA
XCHBP bottombp highbp cap_cmim w=5.77u l=5.77u $ as XCHAP
XCLBP bottombp lowbp cap_cmim w=5.77u l=5.77u $ as XCHAP
XCHBN bottombn highbn cap_cmim w=5.77u l=5.77u $ as XCHAP
XCLBN bottombn lowbn cap_cmim w=5.77u l=5.77u $ as XCHAP
XMB1 highbp cmbb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ as XMA1
XMB2 lowbp cmb sinkbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA2
XMB17 sinkbp cmb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA17
XMB19 vdd cma sinkbp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ as XMA23
XMB3 bottombp cmb vcmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3
XMB4 highbn cmbb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ as XMA1
XMB5 lowbn cmb sinkbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA2
XMB18 sinkbn cmb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA17
XMB20 vdd cma sinkbn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ as XMA23
XMB6 bottombn cmb vcmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3
XMB7 highbp cma outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA7
XMB8 highbp cmab outp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA8
XMB9 lowbp cma passbp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA9
XMB21 passbp cma outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA21
XMB23 vdd cmb passbp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ as XMA23
XMB10 lowbp cmab outp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA8
XMB11 highbn cma outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA7
XMB12 highbn cmab outn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA8
XMB13 lowbn cma passbn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA9
XMB22 passbn cma outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA21
XMB24 vdd cmb passbn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u $ as XMA23
XMB14 lowbn cmab outn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA8
XMB15 bottombp cma cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3
XMB16 bottombn cma cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMA3

.ends cmfb
