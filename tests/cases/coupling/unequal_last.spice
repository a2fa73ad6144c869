* unequal halves, the larger difference negative and printed last
.subckt core bp bn vgp vgn vinp vinn vss
C0 bp vgp 2e-15
C1 bn vgn 1e-15
C2 bp vinp 1e-15
C3 bn vinn 5e-15
.ends
