jaslna_load DC resistance from col to tap in both gain settings
.param vdd=1.8 drop=0.1

vtap tap 0 {vdd}
vcol col 0 {vdd - drop}
vgate rl_gate 0 0

xdut col tap 0 rl_gate jaslna_load

.control
set num_threads=1
op
let r_full_ohm = 0.1 / i(vcol)
echo "r_full_ohm = $&r_full_ohm"
alter vgate dc = $&v(tap)
op
let r_low_ohm = 0.1 / i(vcol)
echo "r_low_ohm = $&r_low_ohm"
.endc
.end
