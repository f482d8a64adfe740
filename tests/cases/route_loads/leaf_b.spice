.subckt leaf_b in out vss
C0 in vss 2f
C1 out vss 6f
.ends leaf_b
