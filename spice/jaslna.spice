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
* INDUCTORS
xlin rfin gin jaslna_inductor l=0.4n q=10 f0=6.85g
xlp tap vcc_rf jaslna_inductor l=0.15n q=10 f0=6.85g         ; less peaking keeps Rin up at 10.6 GHz

* BLOCKS
xgain gin col vss vbias vb2 clamp_q1 clamp_cascode rf_gate jaslna_gain
xload col tap vss rl_gate jaslna_load
xbuf col rfout vcc_rf vss vb3 jaslna_buffer
xdac nref pdac pfix t3 t2 t1 t0 vss jaslna_dac
xbias vcc vss pdac pfix vbias vb2 vb3 on_late clamp_cascode jaslna_bias
xsleep vcc vss vcc_rf iref pd lowband trim3 trim2 trim1 trim0 t3 t2 t1 t0 nref clamp_q1 clamp_base clamp_cascode on_late wake rl_gate rf_gate jaslna_sleep
xsupply vcc vss vcc_rf wake nref clamp_base jaslna_supply
xdecap vcc_rf vss jaslna_decap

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
