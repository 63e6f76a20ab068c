* net_caps test case: known wiring capacitance on two pairs
.subckt cell ap an bp bn vss
C0 ap vss 1.5f
C1 an vss 2e-15
C2 ap an 0.5f
C3 bp vss 0.0007p
C4 bn vss 300a
C5 bp bn 1e-16
X0 ap an cap_cmim w=3u l=3u
.ends cell
