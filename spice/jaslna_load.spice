.subckt jaslna_load col tap vss rl_gate
* RLa alone in the low band; RLa with the switched RLb gives 32 ohm in the full band.
xrla tap col vss rppd w=10u l=1.73u b=0           ; 52 ohm, as high as Q2's Vce allows at the high codes
xmsl lsw rl_gate tap tap sg13_hv_pmos w=200u l=0.45u ng=20 ad=38p as=41p pd=207.6u ps=228.2u   ; 50 ohm, about 75 fF on lsw when open
xrlb lsw col vss rppd w=10u l=1u b=0              ; 33 ohm, with the switch 83 ohm
.ends jaslna_load
