jaslna_supply header drop at 16 mA, rail rise after wake and sleep leakage, in one transient
.param vdd=1.8

* SUPPLY
vcc vcc 0 {vdd}

* REFERENCE, four diode-connected DAC units fed 50 uA from ground, so vcc carries none of it
iref 0 nref 50u
xmr1 nref nref 0 0 sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmr2 nref nref 0 0 sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmr3 nref nref 0 0 sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmr4 nref nref 0 0 sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* CONTROLS, asleep until 2 us
vwake wake 0 pwl(0 0 2u 0 2.001u {vdd})
vdischarge discharge 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)

xdut vcc 0 vcc_rf wake nref discharge jaslna_supply

* LOAD, 50 pF with a resistive 12 mA at vdd, changed over to exactly 16 mA from 5 us
vmode mode 0 pwl(0 0 5u 0 5.1u 1)
cload vcc_rf 0 50p
bload vcc_rf 0 i = (1 - v(mode)) * v(vcc_rf) * 12m / {vdd} + v(mode) * 16m

.control
set num_threads=1
save v(vcc) v(vcc_rf) i(vcc)
tran 0.5n 7u 0 2n

* Sleep leakage, averaged over the last microsecond before wake
meas tran ileak avg i(vcc) from=1u to=2u
let leak_na = -ileak * 1e9

* Rise of vcc_rf from wake to its settled value under the 12 mA load
meas tran rail find v(vcc_rf) at=4.9u
let low = 0.1 * rail
let high = 0.9 * rail
meas tran t10 when v(vcc_rf)=$&low rise=1 from=2u
meas tran t90 when v(vcc_rf)=$&high rise=1 from=2u
let rise_ns = (t90 - t10) * 1e9

* Drop at 16 mA
meas tran supply_v find v(vcc) at=7u
meas tran rail16 find v(vcc_rf) at=7u
let drop_mv = (supply_v - rail16) * 1e3

echo "drop_mv = $&drop_mv"
echo "rise_ns = $&rise_ns"
echo "leak_na = $&leak_na"
.endc
.end
