* a capacitor line cut short
.subckt core bp bn vgp vgn vss
C0 bp vgp 1e-15
C1 bn vgn
.ends
