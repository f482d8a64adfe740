jaslna_buffer follower gain at 6.85 GHz from a 32 ohm collector into the mixer
.param vdd=1.8
.param feed=175u

* SUPPLY
vsup vcc_rf 0 {vdd}

* COLLECTOR, the load's full-band 32 ohm at the collector's DC
vsrc src 0 dc {vdd - 0.25} ac 1
rsrc src col 32

xdut col out vcc_rf 0 vb3 jaslna_buffer

* MIXER
rload out 0 50
cload out 0 150f

* SINK BIAS, the bias block's vb3 stack with an ideal feed from a supply of its own
vfeed feed 0 {vdd}
ifeed feed d3 {feed}
xqd3 d3 d3 e3r 0 npn13G2 Nx=1
xr3r e3r 0 0 rppd w=0.5u l=2.04u b=0
xr3b d3 vb3 0 rppd w=0.5u l=1.65u b=0
xcv3 vb3 0 cap_cmim w=26u l=26u

.control
set num_threads=1
* The base is fed only through its bias resistor, so the supply current is the follower's emitter current.
op
let emitter_ma = -i(vsup) * 1e3
echo "emitter_ma = $&emitter_ma"
ac lin 1 6.85g 6.85g
let gain_db = 20 * log10(abs(v(out)) / abs(v(col)))
echo "gain_db = $&gain_db"
.endc
.end
