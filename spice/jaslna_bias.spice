.subckt jaslna_bias vcc vss pdac pfix vbias vb2 vb3 on_late clamp_cascode
* MIRROR INTO QB, 1 to 8
* Eighteen equal fingers in a row, so both centroids sit at the row's middle.
xmpx1 vcc vcc vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u   ; end dummies
xmpo1 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u   ; 16 output fingers, 1.6 mA into Qb
xmpo2 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo3 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo4 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpd1 pdac pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u   ; diode fingers at 5 and 14, 100 uA each
xmpo5 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo6 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo7 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo8 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo9 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo10 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo11 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo12 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpd2 pdac pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo13 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo14 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo15 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpo16 vbias pdac vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpx2 vcc vcc vcc vcc sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmpdu pdac on_late vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* QB
* Four instances at Q1's current density; N Rb in the base lead matches Q1's base-current drop through Rb.
xqba vbias bb vss vss npn13G2 Nx=1
xqbb vbias bb vss vss npn13G2 Nx=1
xqbc vbias bb vss vss npn13G2 Nx=1
xqbd vbias bb vss vss npn13G2 Nx=1
xrnb vbias bb vss rppd w=0.5u l=17.6u b=0       ; 9 kohm, 4.5 Rb
xcb vbias vss cap_cmim w=37u l=37u              ; 2 pF against mirror noise
xmcb vbias clamp_cascode vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* FIXED BRANCHES
xmpfix pfix pfix vcc vcc sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xmpfu pfix on_late vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpb2 vb2 pfix vcc vcc sg13_hv_pmos w=120u l=1u ng=6 ad=40.8p as=40.8p pd=244u ps=244u   ; 300 uA, so Q2's base current moves vb2 little
xmpb3 d3 pfix vcc vcc sg13_hv_pmos w=70u l=1u ng=7 ad=23.8p as=23.8p pd=142u ps=142u    ; 175 uA

* CASCODE BIAS
* vb2 is one Vbe plus the drop on R2, so Q1 keeps 0.4 V even at the highest code, where Q2's Vbe is largest.
* The mirror keeps its headroom at 1.71 V, so vb2 no longer follows vcc and Q2 keeps 0.4 V at code 15
* in the low band, where the collector sits lowest.
xr2 vb2 d2 vss rppd w=0.5u l=3.77u b=0          ; 2.1 kohm
xqd2 d2 d2 vss vss npn13G2 Nx=1
xmcv2 vb2 clamp_cascode vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* BUFFER SINK BIAS, 1 to 20 against Q4
xqd3 d3 d3 e3r vss npn13G2 Nx=1
xr3r e3r vss vss rppd w=0.5u l=2.04u b=0        ; 1.2 kohm, 20 times Q4's
xr3b d3 vb3 vss rppd w=0.5u l=1.65u b=0         ; 1 kohm isolates vb3
xcv3 vb3 vss cap_cmim w=26u l=26u
xmcv3 vb3 clamp_cascode vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmcd3 d3 clamp_cascode vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends jaslna_bias
