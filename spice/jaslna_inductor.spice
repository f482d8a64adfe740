.subckt jaslna_inductor a b l=1n q=10 f0=6.85g
lcoil a mid {l}
rloss mid b {2*3.14159265*f0*l/q}
.ends jaslna_inductor
