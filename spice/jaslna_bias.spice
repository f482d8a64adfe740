.subckt jaslna_bias vcc vss vcc_rf iref pd trim3 trim2 trim1 trim0 vbias vb2 vb3 clamp_q1 clamp_base clamp_cascode wake nref
* PD BUFFER
xmpd1n pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd1p pdb pd vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpd2n sleep pdb vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpd2p sleep pdb vcc vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmpd3n wake sleep vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpd3p wake sleep vcc vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.7u ps=16.7u

* SLEEP DELAY
* About 30 ns, several times the time the amplifier takes to empty vcc_rf once the header is off.
xrdl sleep dly vss rppd w=0.5u l=76.7u b=0       ; 40 kohm
xcdl dly vss cap_cmim w=26u l=26u                ; 1 pF
xmdl1n dlyb dly vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdl1p dlyb dly vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdl2n clamp_base dlyb vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdl2p clamp_base dlyb vcc vcc sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmdl3n on_late clamp_base vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdl3p on_late clamp_base vcc vcc sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* RAIL DETECT
* rail_low rises once vcc_rf has fallen below about 0.9 V.
xmrdn rail_low vcc_rf vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrdp rail_low vcc_rf vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* LATE CLAMP, clamp_base AND rail_low
xmhna holdb clamp_base hn vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhnb hn rail_low vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhpa holdb clamp_base vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhpb holdb rail_low vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmh2n clamp_cascode holdb vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmh2p clamp_cascode holdb vcc vcc sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Q1 BASE CLAMP, clamp_base OR rail_low
* Q1 stays off until the rail is up, so the rail's edge through Cf can't kick its base and overload the collector.
xmq1na q1b clamp_base vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmq1nb q1b rail_low vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmq1pa q1b clamp_base q1p vcc sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmq1pb q1p rail_low vcc vcc sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmq12n clamp_q1 q1b vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmq12p clamp_q1 q1b vcc vcc sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* REFERENCE INPUT
* A PMOS switch with its own well on the pin: gate at vss, so it is on however low the pin sits.
* An nMOS pass device, with its source at the diode's 0.85 V and body effect, starves at ss and 1.71 V.
xmsw nref clamp_base iref iref sg13_hv_pmos w=20u l=0.45u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xmnc nref clamp_base vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmr1 nref nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; 8 units take iref
xmr2 nref nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmr3 nref nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmr4 nref nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmr5 nref nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmr6 nref nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmr7 nref nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmr8 nref nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* TRIM BUFFERS
xmt0an t0b trim0 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt0ap t0b trim0 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt0bn t0 t0b vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt0bp t0 t0b vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt1an t1b trim1 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt1ap t1b trim1 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt1bn t1 t1b vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt1bp t1 t1b vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt2an t2b trim2 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt2ap t2b trim2 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt2bn t2 t2b vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt2bp t2 t2b vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt3an t3b trim3 vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt3ap t3b trim3 vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmt3bn t3 t3b vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmt3bp t3 t3b vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* DAC, Inom (16 + 2 code) / 32 with 6.25 uA units
* The unit lines up to the switches are typed out by spice/dac_units.py.
xmuf1 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; 16 units always on
xmuf2 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf3 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf4 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf5 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf6 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf7 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf8 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf9 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf10 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf11 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf12 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf13 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf14 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf15 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuf16 pdac nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmua1 da nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; trim0
xmua2 da nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmub1 db nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; trim1
xmub2 db nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmub3 db nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmub4 db nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuc1 dc nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; trim2
xmuc2 dc nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuc3 dc nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuc4 dc nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuc5 dc nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuc6 dc nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuc7 dc nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuc8 dc nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud1 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u   ; trim3
xmud2 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud3 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud4 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud5 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud6 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud7 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud8 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud9 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud10 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud11 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud12 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud13 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud14 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud15 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmud16 dd nref vss vss sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmsa pdac t0 da vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsb pdac t1 db vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsc pdac t2 dc vss sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmsd pdac t3 dd vss sg13_hv_nmos w=16u l=0.45u ad=5.44p as=5.44p pd=32.7u ps=32.7u

* MIRROR INTO QB, 1 to 2
xmpdac pdac pdac vcc vcc sg13_hv_pmos w=80u l=1u ng=4 ad=27.2p as=27.2p pd=163u ps=163u
xmpqb vbias pdac vcc vcc sg13_hv_pmos w=160u l=1u ng=8 ad=54.4p as=54.4p pd=323u ps=323u
xmpdu pdac on_late vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* QB
* Qb matches one emitter of Q1; N Rb in its base lead cancels the base-current drop through Rb.
xqb vbias bb vss vss npn13G2 Nx=1
xrnb vbias bb vss rppd w=0.5u l=71.3u b=0       ; 36 kohm, 18 Rb
xcb vbias vss cap_cmim w=37u l=37u              ; 2 pF against mirror noise
xmcb vbias clamp_cascode vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* FIXED BRANCHES
xmfix pfix nref vss vss sg13_hv_nmos w=24u l=2u ad=8.16p as=8.16p pd=48.7u ps=48.7u   ; 8 units, 50 uA
xmpfix pfix pfix vcc vcc sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xmpfu pfix on_late vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpb2 vb2 pfix vcc vcc sg13_hv_pmos w=60u l=1u ng=3 ad=20.4p as=20.4p pd=122u ps=122u   ; 150 uA
xmpb3 d3 pfix vcc vcc sg13_hv_pmos w=70u l=1u ng=7 ad=23.8p as=23.8p pd=142u ps=142u    ; 175 uA

* CASCODE BIAS
* Q1 keeps about 0.5 V across it: vb2 is one Vbe plus the drop on R2.
xr2 vb2 d2 vss rppd w=0.5u l=7.42u b=0          ; 4 kohm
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
