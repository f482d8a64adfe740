.subckt jaslna_load col tap vss
xrl tap col vss rppd w=10u l=0.96u b=0            ; 32 ohm sets Av near 4.8 with gm_eff
.ends jaslna_load
