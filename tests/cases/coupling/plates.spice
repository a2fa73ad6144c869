* share plates: the held top plate, the input plate and their twins, values with SPICE scales
.subckt core tp tn ap an bp bn vss
C0 tp ap 0.2f
C1 tn an 0.3fF
C2 ap an 0.1e-15
C3 tp vss 40f
C4 tn vss 40e-15
C5 ap vss 30f
C6 an vss 30f
C7 ap bp 10f
C8 an bn 10f
C9 tp tn 1a
.ends
