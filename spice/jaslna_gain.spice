.subckt jaslna_gain in col vss vbias vb2 clamp_q1 clamp_cascode rf_gate vcc_rf
* INPUT
xcin in base cap_cmim w=63.2u l=63.2u             ; 6 pF, so the low band's S11 holds at 3.1 GHz
xrb vbias base vss rppd w=0.5u l=3.7u b=0         ; 2 kohm, adds 0.1 dB of noise

* GAIN
* Nine instances of two emitters, each with its own area draw, so Q1 against Qb spreads 6% and not 12%.
xq1a q1c base vss vss npn13G2 Nx=2                ; Q1 is 18 emitters, 0.4 mA an emitter
xq1b q1c base vss vss npn13G2 Nx=2
xq1c q1c base vss vss npn13G2 Nx=2
xq1d q1c base vss vss npn13G2 Nx=2
xq1e q1c base vss vss npn13G2 Nx=2
xq1f q1c base vss vss npn13G2 Nx=2
xq1g q1c base vss vss npn13G2 Nx=2
xq1h q1c base vss vss npn13G2 Nx=2
xq1i q1c base vss vss npn13G2 Nx=2
xq2a col cbase q1c vss npn13G2 Nx=2               ; Q2 is 16 emitters, drawn above Q1
xq2b col cbase q1c vss npn13G2 Nx=2
xq2c col cbase q1c vss npn13G2 Nx=2
xq2d col cbase q1c vss npn13G2 Nx=2
xq2e col cbase q1c vss npn13G2 Nx=2
xq2f col cbase q1c vss npn13G2 Nx=2
xq2g col cbase q1c vss npn13G2 Nx=2
xq2h col cbase q1c vss npn13G2 Nx=2

* FEEDBACK
* Rfa alone in the low band; Rfa with the switched Rfb gives 450 ohm in the full band.
xrfa col fb vss rppd w=2u l=5.11u b=0             ; 700 ohm, the low band's feedback with its 52 ohm load
xmsf col rf_gate fsw vcc_rf sg13_hv_pmos w=60u l=0.45u ng=6 ad=11.4p as=14.4p pd=42u ps=48u   ; about 200 ohm at typical, a sixth of its branch
xrfb fsw fb vss rppd w=1u l=3.68u b=0             ; 1.03 kohm, with the switch 1.23 kohm at typical
xcf fb base cap_cmim w=37u l=37u                  ; 2 pF, DC block only

* CASCODE BASE
xrd vb2 cbase vss rppd w=4u l=0.5u b=0            ; damps the decoupling loop
xcd cbase vss cap_cmim w=37u l=37u

* SLEEP CLAMPS
xmc1 base clamp_q1 vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmc2 cbase clamp_cascode vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends jaslna_gain
