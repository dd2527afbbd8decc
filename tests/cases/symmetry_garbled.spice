* symmetry_garbled: the third capacitor has lost its value
.subckt half VSS CK
C0 DP VSS 2.0f
C1 DN VSS 2.0f
C2 DP CK
C3 DN CK 0.2f
.ends half
