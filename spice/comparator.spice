.subckt comparator inp inn pre preb strobe outp outn vbias vdd vss

* PREAMPLIFIER
XM1 preamp_n inp common vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ long L for low VT at VDD/2, 80 um2 for offset
XM2 preamp_p inn common vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ matches XM1
XR1 vdd preamp_n vss rppd w=0.5u l=350u b=0 $ 0.47 V drop for a gain near 9 in weak inversion, rppd for its small spread and drift
XR2 vdd preamp_p vss rppd w=0.5u l=350u b=0 $ matches XR1
XC1 preamp_p preamp_n cap_cmim w=12.91u l=12.91u $ one unit, sets the noise bandwidth

* TAIL AND POWER GATE
* The power gate needs only pre, so preb is not connected inside.
XM3 common pre tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ power gate, drop under 10 mV
XM4 tail vbias vss vss sg13_lv_nmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ ten 1 um fingers like the bias diode, 5 uA

* STRONGARM LATCH
XL1 side_n preamp_p latch_tail vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ long L for VT at ss_cold, W/L for gm/I, 8 um2 for offset
XL2 side_p preamp_n latch_tail vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches XL1
XL3 latch_n latch_p side_n vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration, 1 um2 for matching
XL4 latch_p latch_n side_p vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XL3
XL5 latch_n latch_p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration, 1 um2 for matching
XL6 latch_p latch_n vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches XL5
XL7 latch_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset, minimum load
XL8 latch_p strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
XL9 side_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
XL10 side_p strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
XL0 latch_tail strobe vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, limits the latch current pulse

* Equal inverters load the latch outputs so that the held decision does not
* unbalance the next one through the gate capacitance of the set-reset latch.
* ISOLATION INVERTERS
XI1 set_p latch_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ kit inverter sizes
XI2 set_p latch_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ kit inverter sizes
XI3 set_n latch_p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ kit inverter sizes
XI4 set_n latch_p vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ kit inverter sizes

* SET-RESET LATCH
XS1 hold_n set_p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ kit NOR2 sizes
XS2 hold_n hold_p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ kit NOR2 sizes
XS3 stack_n set_p vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ kit NOR2 sizes
XS4 hold_n hold_p stack_n vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ kit NOR2 sizes
XS5 hold_p set_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ kit NOR2 sizes
XS6 hold_p hold_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ kit NOR2 sizes
XS7 stack_p set_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ kit NOR2 sizes
XS8 hold_p hold_n stack_p vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ kit NOR2 sizes

* OUTPUT BUFFERS
XB1 outp hold_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ kit inverter sizes
XB2 outp hold_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ kit inverter sizes
XB3 outn hold_p vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u $ kit inverter sizes
XB4 outn hold_p vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u $ kit inverter sizes

* WIRE LOADS
CWP preamp_p vss 5f $ wire estimate
CWN preamp_n vss 5f $ wire estimate
CWLP latch_p vss 2f $ wire estimate
CWLN latch_n vss 2f $ wire estimate
CWSP side_p vss 2f $ wire estimate
CWSN side_n vss 2f $ wire estimate
CWT latch_tail vss 2f $ wire estimate
.ends comparator
