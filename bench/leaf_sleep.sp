jaslna_sleep sleep-entry delay, gain-setting delay and sleep leakage
.param vdd=1.8

* SUPPLIES
vcc vcc 0 {vdd}
vrail vcc_rf 0 {vdd}

* REFERENCE
* 50 uA through an hv PMOS mirror on its own supply, so the vcc pin's current is the leaf's alone,
* into a copy of the DAC's reference diode (xmur1 to xmur4).
vref vref 0 {vdd}
iprd prd 0 50u
xmrd prd prd vref vref sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xmro iref prd vref vref sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xmur1 nref nref 0 0 sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmur2 nref nref 0 0 sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmur3 nref nref 0 0 sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmur4 nref nref 0 0 sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cnref nref 0 1.4p                ; gates of the other 26 DAC units and the soft-start mirror, 280 um2 at 5 fF/um2

* PINS, each through 1 kohm with 100 ps edges
* lowband rises at 20 ns and falls at 60 ns while awake, pd rises at 100 ns, trim is code 5.
vpd pds 0 pwl(0 0 100n 0 100.1n {vdd})
rpd pds pd 1k
vlowband lowbands 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
rlowband lowbands lowband 1k
vtrim3 trim3s 0 0
vtrim2 trim2s 0 {vdd}
vtrim1 trim1s 0 0
vtrim0 trim0s 0 {vdd}
rtrim3 trim3s trim3 1k
rtrim2 trim2s trim2 1k
rtrim1 trim1s trim1 1k
rtrim0 trim0s trim0 1k

* GATE LOADS IN THE MACRO
* Channel at about 5 fF/um2 plus overlap, and 0.2 fF/um of route between leaves.
crl rl_gate 0 0.6p               ; RL switch, 200 um by 0.45 um
crf rf_gate 0 0.15p              ; Rf switch, 60 um by 0.45 um
ct3 t3 0 60f                     ; DAC switches of 16, 8, 4 and 4 um, and 100 um of route each
ct2 t2 0 40f
ct1 t1 0 30f
ct0 t0 0 30f
cclamp_q1 clamp_q1 0 50f         ; Q1's base clamp and 200 um of route
cclamp_cascode clamp_cascode 0 80f   ; five 2 um clamps in the gain stage and bias block, 300 um of route
cclamp_base clamp_base 0 50f     ; the rail discharge's 2 um by 1 um gate and 200 um of route
con_late on_late 0 50f           ; two 2 um pull-ups in the bias block and 200 um of route
cwake wake 0 0.3p                ; the header's 100 um pull-up and the 10 um soft-start switch

xdut vcc 0 vcc_rf iref pd lowband trim3 trim2 trim1 trim0 t3 t2 t1 t0 nref clamp_q1 clamp_base
+ clamp_cascode on_late wake rl_gate rf_gate jaslna_sleep

.control
set num_threads=1
save vcc vcc#branch pd lowband clamp_base rl_gate rf_gate
tran 0.05n 1.2u
let half = v(vcc)[0] / 2

meas tran pd_rise when v(pd)=half rise=1
meas tran base_rise when v(clamp_base)=half rise=1
let delay_ns = (base_rise - pd_rise) * 1e9
echo "delay_ns = $&delay_ns"

* gain-setting drive, both edges
meas tran band_rise when v(lowband)=half rise=1
meas tran band_fall when v(lowband)=half fall=1
meas tran rl_rise when v(rl_gate)=half rise=1
meas tran rl_fall when v(rl_gate)=half fall=1
meas tran rf_rise when v(rf_gate)=half rise=1
meas tran rf_fall when v(rf_gate)=half fall=1
let rl_rise_ns = (rl_rise - band_rise) * 1e9
let rl_fall_ns = (rl_fall - band_fall) * 1e9
let rf_rise_ns = (rf_rise - band_rise) * 1e9
let rf_fall_ns = (rf_fall - band_fall) * 1e9
echo "rl_gate_rise_ns = $&rl_rise_ns"
echo "rl_gate_fall_ns = $&rl_fall_ns"
echo "rf_gate_rise_ns = $&rf_rise_ns"
echo "rf_gate_fall_ns = $&rf_fall_ns"

* sleep leakage from vcc, from 1 us after pd rises, where sleep is defined
* At -40 C the delay capacitor is still charging 400 ns after pd rises, and an earlier window reads that charge.
let ivcc = -vcc#branch
meas tran ivcc_sleep avg ivcc from=1.1u to=1.2u
let leakage_na = ivcc_sleep * 1e9
echo "leakage_na = $&leakage_na"
.endc
.end
