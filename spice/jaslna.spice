.include jaslna_inductor.spice
.include jaslna_gain.spice
.include jaslna_load.spice
.include jaslna_dac.spice
.include jaslna_bias.spice
.include jaslna_sleep.spice
.include jaslna_buffer.spice
.include jaslna_supply.spice
.include jaslna_decap.spice

.subckt jaslna rfin rfout vcc vss iref pd lowband trim3 trim2 trim1 trim0
* APPLICATION CIRCUIT
* The chip's RF pad and its 2 kV ESD pair sit on rfin, so every bench drives the match as a chip does.
* pad_spread and lin_end_cap are 1 and 0 here, and the crossings move them.
xesdvdd vcc rfin vss diodevdd_2kv dev_a={35*pad_spread}     ; 20 fF at 1.8 V reverse, 8.3 ohm
xesdvss vcc rfin vss diodevss_2kv dev_a={35*pad_spread}     ; 33 fF at 0 V, 5.7 ohm
cpad rfin vss {31f*pad_spread}                  ; 80 um TopMetal2 pad, 20.7 fF at 3.23 aF/um2 and 10.0 fF at 31.2 aF/um of edge
cend_pad rfin vss {lin_end_cap}                 ; a spiral's end capacitance, none for the lumped Lin
xlin rfin gin jaslna_inductor l=0.78n q=10 f0=6.85g         ; a low-pass pi with the pad and the base node, matched to 10.6 GHz
cend_core gin vss {lin_end_cap}

* INDUCTORS
xlp tap vcc_rf jaslna_inductor l=0.15n q=10 f0=6.85g         ; less peaking keeps Rin up at 10.6 GHz

* BLOCKS
xgain gin col vss vbias vb2 clamp_q1 clamp_cascode rf_gate vcc_rf jaslna_gain
xload col tap vss rl_gate jaslna_load
xbuf col rfout vcc_rf vss vb3 jaslna_buffer
xdac nref pdac pfix t3 t2 t1 t0 vss jaslna_dac
xbias vcc vss pdac pfix vbias vb2 vb3 on_late clamp_cascode jaslna_bias
xsleep vcc vss vcc_rf iref pd lowband trim3 trim2 trim1 trim0 t3 t2 t1 t0 nref clamp_q1 clamp_base clamp_cascode on_late wake rl_gate rf_gate jaslna_sleep
xsupply vcc vss vcc_rf wake nref clamp_base jaslna_supply
xdecap vcc_rf vss jaslna_decap

* RF SWITCH WELL
* The kit's extraction leaves n-well capacitance undefined. The Rf switch's well is tied to vcc_rf,
* not to col, so that its source junctions cannot couple col to Rfb when the switch is open. The
* drawn well is 94 um2 with 39 um of edge, 25 fF at 0 V and 17 fF at 1.78 V by the junction figures
* of the kit's deep n-well diode (ddnwpsub: 70 aF/um2, 0.47 fF/um).
cwell vcc_rf vss 20f

* WIRE LOADS
* Estimates for the routes between blocks, 0.2 fF/um on Metal3 to Metal5.
cw_gin gin vss 30f                              ; pad side of Lin to Cin, 150 um
cw_col col vss 20f                              ; collector to load, follower and Rf, 100 um
cw_tap tap vss 10f                              ; load to Lp, 50 um
cw_rfout rfout vss 20f                          ; Cout to pin, 100 um
cw_vbias vbias vss 40f                          ; bias block to Rb, 200 um
cw_vb2 vb2 vss 40f                              ; bias block to cascode base, 200 um
cw_vb3 vb3 vss 40f                              ; bias block to sink, 200 um
cw_pdac pdac vss 20f                            ; DAC to mirror, 100 um
cw_pfix pfix vss 20f                            ; DAC to fixed branch, 100 um
cw_nref nref vss 40f                            ; reference switch to DAC and soft start, 200 um
.ends jaslna
