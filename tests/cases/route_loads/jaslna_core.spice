* flat core with 10 fF of route on col beyond the leaves' own
.subckt jaslna_core gin rfout vss
C0 gin vss 4f
C1 col vss 13f
C2 col xa_n1 2f
C3 rfout vss 6f
C4 xa_n1 vss 1f
.ends jaslna_core
