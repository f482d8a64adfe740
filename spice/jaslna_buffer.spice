.subckt jaslna_buffer col out vcc_rf vss vb3
* FOLLOWER
* Q3's base is AC-coupled and biased from vcc_rf, so e3 no longer falls with the collector at high codes.
xcc col cc cap_cmim w=52u l=52u                   ; 4 pF, 5.8 ohm at 6.85 GHz
xrs cc b3 vss rppd w=4u l=0.5u b=0                ; 50 ohm base stopper against ringing into Cload
xrb3 vcc_rf b3 vss rppd w=0.5u l=7.42u b=0        ; 4 kohm, 40 mV of base-current drop
xq3a vcc_rf b3 e3 vss npn13G2 Nx=8                ; 16 emitters keep 1/gm near 7 ohm
xq3b vcc_rf b3 e3 vss npn13G2 Nx=8

* SINK
xq4a e3 vb3 e4 vss npn13G2 Nx=4
xq4b e3 vb3 e4 vss npn13G2 Nx=4
xr4 e4 vss vss rppd w=4u l=0.65u b=0              ; 60 ohm, ratioed to the reference in the bias block

* OUTPUT
xcout e3 out cap_cmim w=58u l=58u                 ; 5 pF
.ends jaslna_buffer
