* symmetry_past_limit: CK reaches DN 0.102 fF more than DP
.subckt half VSS CK
C0 DP CK 0.500f
C1 DN CK 0.602f
C2 DP VSS 1.0f
C3 DN VSS 1.0f
.ends half
