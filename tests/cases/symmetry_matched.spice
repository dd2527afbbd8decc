* symmetry_matched: two pairs whose couplings mirror each other
.subckt half VDD VSS CK
C0 DP CK 0.8f
C1 DN__a_1_2n0 CK 0.8f
C2 DP__a_3_4t1 VSS 10.0f
C3 DN VSS
+ 10.2f
C4 DP ON 0.51f
C5 DN OP 0.51f
C6 DN ON 0.09f
C7 DP OP 0.09f
C8 ON VDD 5.4e-15
C9 OP VDD 5.4e-15
C10 ON CK 1.5f
C11 OP__b_5_6n2 CK 1.5f
C12 DP DN 0.3f
C13 DP net_n1_2 0.05f
C14 DN net_1_2 0.05f
Rw0 DP DP__a_3_4t1 12.5
Rfloat0 net_n1_2 0 1e15
Rfloat1 net_1_2 0 1e15
.ends half
