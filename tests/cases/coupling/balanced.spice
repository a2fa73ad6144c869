* two mirrored halves
.subckt core bp bn vgp vgn vinp vinn vcmi vss
C0 bp vinp 1e-15
C1 bn vinn 1e-15
C2 vgp bp 2e-15
C3 bn vgn 2e-15
C4 bp vcmi 0.5e-15
C5 bn vcmi 0.25e-15
C6 vcmi bn 0.25e-15
C7 bp bn 3e-15
.ends
