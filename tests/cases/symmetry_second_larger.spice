* symmetry_second_larger: OP reaches DN 0.3 fF more than ON reaches DP
.subckt half VSS CK
C0 DP VSS 2.0f
C1 DN VSS 2.0f
C2 DP ON 1.0f
C3 DN OP 1.3f
C4 ON VSS 4.0f
C5 OP VSS 4.0f
.ends half
