.subckt jaslna_gain in col vss vbias vb2 clamp_q1 clamp_cascode
* INPUT
xcin in base cap_cmim w=52u l=52u                 ; 4 pF, 5.8 ohm at 6.85 GHz
xrb vbias base vss rppd w=0.5u l=3.7u b=0         ; 2 kohm, adds 0.1 dB of noise

* GAIN
xq1a q1c base vss vss npn13G2 Nx=9                ; Q1 is 18 emitters, 0.4 mA an emitter
xq1b q1c base vss vss npn13G2 Nx=9
xq2a col cbase q1c vss npn13G2 Nx=8
xq2b col cbase q1c vss npn13G2 Nx=8

* FEEDBACK
xrf col fb vss rppd w=2u l=2.04u b=0              ; 300 ohm sets Rin near 50 ohm with gm_eff
xcf fb base cap_cmim w=37u l=37u                  ; 2 pF, DC block only

* CASCODE BASE
xrd vb2 cbase vss rppd w=4u l=0.5u b=0            ; damps the decoupling loop
xcd cbase vss cap_cmim w=37u l=37u

* SLEEP CLAMPS
xmc1 base clamp_q1 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmc2 cbase clamp_cascode vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends jaslna_gain
