.subckt caps ap bp tp fp an bn tn fn vgp vgn outp outn vss

* C_IN, 1 pF a side
* top plates on the share node, where parasitics become ratio error
XCINP1 ap bp cap_cmim w=12.91u l=12.91u
XCINP2 ap bp cap_cmim w=12.91u l=12.91u
XCINP3 ap bp cap_cmim w=12.91u l=12.91u
XCINP4 ap bp cap_cmim w=12.91u l=12.91u
XCINN1 an bn cap_cmim w=12.91u l=12.91u
XCINN2 an bn cap_cmim w=12.91u l=12.91u
XCINN3 an bn cap_cmim w=12.91u l=12.91u
XCINN4 an bn cap_cmim w=12.91u l=12.91u

* C_DAC, 1 pF a side
XCDACP1 tp fp cap_cmim w=12.91u l=12.91u
XCDACP2 tp fp cap_cmim w=12.91u l=12.91u
XCDACP3 tp fp cap_cmim w=12.91u l=12.91u
XCDACP4 tp fp cap_cmim w=12.91u l=12.91u
XCDACN1 tn fn cap_cmim w=12.91u l=12.91u
XCDACN2 tn fn cap_cmim w=12.91u l=12.91u
XCDACN3 tn fn cap_cmim w=12.91u l=12.91u
XCDACN4 tn fn cap_cmim w=12.91u l=12.91u

* C_OUT, 2 pF a side, from each virtual ground to the opposite output
* bottom plates on the outputs, which the OTA drives
XCOUTP1 vgp outn cap_cmim w=12.91u l=12.91u
XCOUTP2 vgp outn cap_cmim w=12.91u l=12.91u
XCOUTP3 vgp outn cap_cmim w=12.91u l=12.91u
XCOUTP4 vgp outn cap_cmim w=12.91u l=12.91u
XCOUTP5 vgp outn cap_cmim w=12.91u l=12.91u
XCOUTP6 vgp outn cap_cmim w=12.91u l=12.91u
XCOUTP7 vgp outn cap_cmim w=12.91u l=12.91u
XCOUTP8 vgp outn cap_cmim w=12.91u l=12.91u
XCOUTN1 vgn outp cap_cmim w=12.91u l=12.91u
XCOUTN2 vgn outp cap_cmim w=12.91u l=12.91u
XCOUTN3 vgn outp cap_cmim w=12.91u l=12.91u
XCOUTN4 vgn outp cap_cmim w=12.91u l=12.91u
XCOUTN5 vgn outp cap_cmim w=12.91u l=12.91u
XCOUTN6 vgn outp cap_cmim w=12.91u l=12.91u
XCOUTN7 vgn outp cap_cmim w=12.91u l=12.91u
XCOUTN8 vgn outp cap_cmim w=12.91u l=12.91u
.ends caps
