jaslna_core S21 at 6.85 GHz at code 5, with the lumped inductors and no pad
.param vdd=1.8 code=5 lowband=0 iref_scale=1
.param lin=0.78n lp=0.15n q=10 f0=6.85g
.include sources.spice

* SOURCE, 50 ohm and Lin with its loss at Q 10
vsrc src 0 dc 0 ac 1
rsrc src pad 50
lin pad lin_mid {lin}
rlin lin_mid gin {2*3.14159265*f0*lin/q}

* CORE, awake
vpd pdsrc 0 0
rpd pdsrc pd 1k
xdut gin rfout vcc 0 iref pd lowband trim3 trim2 trim1 trim0 tap vcc_rf jaslna_core

* LP, from the load's tap to the rail
lp tap lp_mid {lp}
rlp lp_mid vcc_rf {2*3.14159265*f0*lp/q}

* LOAD, the mixer
rload rfout 0 50
cload rfout 0 150f

.control
set num_threads=1
ac lin 1 6.85g 6.85g
let s21_db = db(2 * v(rfout) / v(src))
echo "s21_db = $&s21_db"
.endc
.end
