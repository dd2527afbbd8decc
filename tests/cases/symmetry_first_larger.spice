* symmetry_first_larger: VSS holds DP 0.5 fF more than DN
.subckt half VSS CK
C0 DP VSS 3.0f
C1 DN VSS 2.5f
C2 DP CK 0.2f
C3 DN CK 0.2f
.ends half
