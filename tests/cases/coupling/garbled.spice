* a capacitor value garbled in the middle
.subckt core bp bn vgp vgn vss
C0 bp vgp 1e-15
C1 bn vgn 1e-1S5
.ends
