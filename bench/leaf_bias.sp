jaslna_bias mirror ratio into Qb over one mismatch draw
.param vdd=1.8 idac=200u

* SUPPLY
vcc vcc 0 {vdd}

* DAC SIDE, bench sinks at the nominal code
idac pdac 0 {idac}
ifix pfix 0 50u

* CONTROLS, pull-ups off and clamps open
von on_late 0 {vdd}
vclamp clamp_cascode 0 0

xdut vcc 0 pdac pfix vbias vb2 vb3 on_late clamp_cascode jaslna_bias

.control
set num_threads=1
* The mirror's output is what the pdac sink adds to the supply current, less the sink itself.
* Both operating points run in this one deck, so they share one mismatch draw.
op
let supply = -i(vcc)
set supply_on = "$&supply"
alterparam idac=0
reset
op
let iout = $supply_on + i(vcc) - 200u
let iout_ma = iout * 1e3
let ratio_error_pct = abs(iout / (8 * 200u) - 1) * 100
print iout_ma ratio_error_pct
.endc
.end
