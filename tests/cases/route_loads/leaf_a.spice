.subckt leaf_a in out vss
C0 in vss 4f
C1 out vss 3f
C2 out n1 2f
.ends leaf_a
