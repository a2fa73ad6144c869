* the P half carries what belongs to the N half
.subckt core bp bn vgp vgn vinp vinn vss
C0 bp vinp 5.5e-15
C1 bn vinn 0.3e-15
C2 vgp bp 1e-15
C3 vgn bn 4e-15
.ends
