.subckt jaslna_supply vcc vss vcc_rf wake nref discharge
* HEADER
* 40 mV at 16 mA with the gate at vss, slow_hot; L above minimum trims the sleep leakage.
xmh vcc_rf gate vcc vcc sg13_hv_pmos w=6000u l=0.45u ng=30 ad=1200p as=1200p pd=6.41m ps=6.41m   ; 200 um fingers, 30 devices when extracted

* SOFT START
* The gate is discharged by a copy of iref, so the rail ramps over about 100 ns and never comes up without iref.
xmss1 gate wake ssn vss sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xmss2 ssn nref vss vss sg13_hv_nmos w=32u l=2u ad=6.08p as=10.9p pd=32.8u ps=65.4u   ; four DAC units, 100 uA
xmoff gate wake vcc vcc sg13_hv_pmos w=100u l=0.45u ng=5 ad=15.2p as=21.2p pd=81.5u ps=122u   ; header off within 2 ns
xmkeep gate vss vcc vcc sg13_hv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; keeps the header off with no iref

* RAIL DISCHARGE
xmdis vcc_rf discharge vss vss sg13_hv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends jaslna_supply
