jaslna_gain S21 at 6.85 GHz into a bench load, at the nominal bias current
.param vdd=1.8
.param lin=0.78n lp=0.15n q=10 f0=6.85g

* SUPPLY
vsup vcc_rf 0 {vdd}

* SOURCE, 50 ohm and Lin with its loss at Q 10
vsrc src 0 dc 0 ac 1
rsrc src pad 50
lin pad lin_mid {lin}
rlin lin_mid gin {2*3.14159265*f0*lin/q}
cw_gin gin 0 30f                                 ; pad side of Lin to Cin, as at the top level

xdut gin col 0 vbias vb2 0 0 0 vcc_rf jaslna_gain

* LOAD, the full band's 32 ohm of jaslna_load and Lp to the rail
xrl tap col 0 rppd w=10u l=0.96u b=0
lp tap lp_mid {lp}
rlp lp_mid vcc_rf {2*3.14159265*f0*lp/q}
cw_col col 0 20f                                 ; collector route, as at the top level
cfollow col 0 40f                                ; estimate of the follower's input through Cc and the base stopper

* BIAS, Qb of the bias block at its nominal 1.56 mA, and a fixed cascode base
ibias vcc_rf vbias 1.56m
xqba vbias bb 0 0 npn13G2 Nx=1
xqbb vbias bb 0 0 npn13G2 Nx=1
xqbc vbias bb 0 0 npn13G2 Nx=1
xqbd vbias bb 0 0 npn13G2 Nx=1
xrnb vbias bb 0 rppd w=0.5u l=17.6u b=0
cbias vbias 0 2p
vcas vb2 0 1.6

.control
set num_threads=1
op
let stage_ma = -i(vsup) * 1e3 - 1.56
let collector_v = v(col)
echo "stage_ma = $&stage_ma"
echo "collector_v = $&collector_v"
* S21 as if the collector were a 50 ohm port: twice the collector voltage over the source EMF
ac lin 1 6.85g 6.85g
let s21_db = 20 * log10(2 * abs(v(col)) / abs(v(src)))
echo "s21_db = $&s21_db"
.endc
.end
