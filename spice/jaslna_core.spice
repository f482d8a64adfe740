.include jaslna_gain.spice
.include jaslna_load.spice
.include jaslna_dac.spice
.include jaslna_bias.spice
.include jaslna_sleep.spice
.include jaslna_buffer.spice
.include jaslna_supply.spice
.include jaslna_decap.spice

.subckt jaslna_core gin rfout vcc vss iref pd lowband trim3 trim2 trim1 trim0 tap vcc_rf
* SIGNAL ROW
xgain gin col vss vbias vb2 clamp_q1 clamp_cascode rf_gate vcc_rf jaslna_gain
xload col tap vss rl_gate jaslna_load
xbuf col rfout vcc_rf vss vb3 jaslna_buffer

* RAIL
xdecap vcc_rf vss jaslna_decap

* BIAS AND CONTROL ROW
xbias vcc vss pdac pfix vbias vb2 vb3 on_late clamp_cascode jaslna_bias
xdac nref pdac pfix t3 t2 t1 t0 vss jaslna_dac
xsleep vcc vss vcc_rf iref pd lowband trim3 trim2 trim1 trim0 t3 t2 t1 t0 nref clamp_q1 clamp_base clamp_cascode on_late wake rl_gate rf_gate jaslna_sleep
xsupply vcc vss vcc_rf wake nref clamp_base jaslna_supply
.ends jaslna_core
