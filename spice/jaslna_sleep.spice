.subckt jaslna_sleep vcc vss vcc_rf iref pd lowband trim3 trim2 trim1 trim0 t3 t2 t1 t0 nref clamp_q1 clamp_base clamp_cascode on_late wake rl_gate rf_gate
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
xmsw nref clamp_base iref iref sg13_hv_pmos w=20u l=0.45u ad=3.8p as=5.3p pd=21.5u ps=32.1u ; junctions of the four drawn 5 um fingers
xmnc nref clamp_base vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u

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

* GAIN SETTING DRIVE
* Both switch gates go to vcc in the low band, which opens RLb and Rfb. Each gate has its own
* inverter, so neither gate's edge is slowed by the other's load.
xmlban lowbandb lowband vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlbap lowbandb lowband vcc vcc sg13_hv_pmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmrlgn rl_gate lowbandb vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u   ; 0.6 pF of RL switch gate in about 2 ns
xmrlgp rl_gate lowbandb vcc vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmrfgn rf_gate lowbandb vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmrfgp rf_gate lowbandb vcc vcc sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends jaslna_sleep
