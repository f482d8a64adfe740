jaslna wake-up, operation and sleep without RF
.include ../spice/jaslna.spice
.include sources.spice
.param vdd=1.8 code=8
.param t_wake=100n t_sleep=1600n t_rewake=10u

* PD
vpd pdsrc 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+100p} 0 {t_sleep} 0 {t_sleep+100p} {vdd} {t_rewake} {vdd} {t_rewake+100p} 0)
rpd pdsrc pd 1k

* RF PORTS, IDLE
rsrc rfin 0 50
rload rfout 0 50
cload rfout 0 150f

xdut rfin rfout vcc 0 iref pd trim3 trim2 trim1 trim0 jaslna

.control
set num_threads=1

* CODES 0, 8 AND 15
foreach c 0 8 15
  alterparam code=$c
  reset
  save vcc vcc#branch viref#branch @q.xdut.xgain.xq1a.qnpn13g2[ic] @q.xdut.xgain.xq1b.qnpn13g2[ic]
  save xdut.vcc_rf xdut.col xdut.xgain.q1c xdut.xbuf.e3 xdut.xbuf.e4 xdut.vbias xdut.xbias.d2 xdut.xbias.d3 xdut.xbias.e3r
  save xdut.xgain.base xdut.xgain.cbase xdut.xbuf.b3 xdut.vb3 xdut.xbias.bb
  tran 0.5n 3000n

  let vce2 = v(xdut.col) - v(xdut.xgain.q1c)
  let vce3 = v(xdut.vcc_rf) - v(xdut.xbuf.e3)
  let vce4 = v(xdut.xbuf.e3) - v(xdut.xbuf.e4)
  let vced3 = v(xdut.xbias.d3) - v(xdut.xbias.e3r)
  let vb1 = abs(v(xdut.xgain.base))
  let vb2 = abs(v(xdut.xgain.cbase))
  let vb3 = abs(v(xdut.xbuf.b3))
  let vb4 = abs(v(xdut.vb3))
  let vbb = abs(v(xdut.xbias.bb))
  let vbd2 = abs(v(xdut.xbias.d2))
  let vbd3 = abs(v(xdut.xbias.d3))
  let ivcc = -vcc#branch
  let iq1 = @q.xdut.xgain.xq1a.qnpn13g2[ic] + @q.xdut.xgain.xq1b.qnpn13g2[ic]
  meas tran iq1_settled avg iq1 from=1500n to=1590n
  let iq1_error = abs(iq1 / iq1_settled - 1)
  meas tran t_settled when iq1_error=0.02 fall=last
  let settle_ns = (t_settled - 100n) * 1e9
  print settle_ns

  meas tran ivcc_awake avg ivcc from=1500n to=1590n
  meas tran ivcc_sleep avg ivcc from=2600n to=3000n
  meas tran iref_sleep avg viref#branch from=2600n to=3000n
  let sleep_current_ua = ivcc_sleep * 1e6
  let iref_sleep_ua = iref_sleep * 1e6
  print sleep_current_ua iref_sleep_ua
  if $c = 8
    let pvcc = ivcc * v(vcc)
    meas tran pvcc_awake avg pvcc from=1500n to=1590n
    let power_mw = pvcc_awake * 1e3
    print power_mw
  end

  * every HBT, the whole run
  meas tran vce_q1 max v(xdut.xgain.q1c)
  meas tran vce_q2 max vce2
  meas tran vce_q3 max vce3
  meas tran vce_q4 max vce4
  meas tran vce_qb max v(xdut.vbias)
  meas tran vce_qd2 max v(xdut.xbias.d2)
  meas tran vce_qd3 max vced3
  let vce_max_v = vce_q1
  foreach other vce_q2 vce_q3 vce_q4 vce_qb vce_qd2 vce_qd3
    if $other > vce_max_v
      let vce_max_v = $other
    end
  end
  print vce_max_v

  * every HBT base, from 1 us after pd rises
  meas tran vb_q1 max vb1 from=2600n to=3000n
  meas tran vb_q2 max vb2 from=2600n to=3000n
  meas tran vb_q3 max vb3 from=2600n to=3000n
  meas tran vb_q4 max vb4 from=2600n to=3000n
  meas tran vb_qb max vbb from=2600n to=3000n
  meas tran vb_qd2 max vbd2 from=2600n to=3000n
  meas tran vb_qd3 max vbd3 from=2600n to=3000n
  let sleep_base_max_v = vb_q1
  foreach other vb_q2 vb_q3 vb_q4 vb_qb vb_qd2 vb_qd3
    if $other > sleep_base_max_v
      let sleep_base_max_v = $other
    end
  end
  print sleep_base_max_v
end

* NO IREF, PD LOW
alterparam code=8
alterparam iref_open=1
reset
save vcc vcc#branch viref#branch @q.xdut.xgain.xq1a.qnpn13g2[ic] @q.xdut.xgain.xq1b.qnpn13g2[ic]
save xdut.vcc_rf xdut.col xdut.xgain.q1c xdut.xbuf.e3 xdut.xbuf.e4 xdut.vbias xdut.xbias.d2 xdut.xbias.d3 xdut.xbias.e3r
save xdut.xgain.base xdut.xgain.cbase xdut.xbuf.b3 xdut.vb3 xdut.xbias.bb
tran 0.5n 1500n
let vce2 = v(xdut.col) - v(xdut.xgain.q1c)
let vce3 = v(xdut.vcc_rf) - v(xdut.xbuf.e3)
let vce4 = v(xdut.xbuf.e3) - v(xdut.xbuf.e4)
let vced3 = v(xdut.xbias.d3) - v(xdut.xbias.e3r)
let vb1 = abs(v(xdut.xgain.base))
let vb2 = abs(v(xdut.xgain.cbase))
let vb3 = abs(v(xdut.xbuf.b3))
let vb4 = abs(v(xdut.vb3))
let vbb = abs(v(xdut.xbias.bb))
let vbd2 = abs(v(xdut.xbias.d2))
let vbd3 = abs(v(xdut.xbias.d3))
let ivcc = -vcc#branch
meas tran noiref_vce_q2 max vce2
meas tran noiref_vce_q3 max vce3
meas tran noiref_vce_q4 max vce4
meas tran noiref_vcc_rf max v(xdut.vcc_rf)
let noiref_vce_max_v = noiref_vce_q2
foreach other noiref_vce_q3 noiref_vce_q4
  if $other > noiref_vce_max_v
    let noiref_vce_max_v = $other
  end
end
meas tran noiref_ivcc avg ivcc from=1000n to=1500n
let noiref_supply_ua = noiref_ivcc * 1e6
print noiref_vce_max_v noiref_supply_ua

* 200 NS SLEEP PULSE
alterparam iref_open=0
alterparam t_rewake=1800n
reset
save vcc vcc#branch viref#branch @q.xdut.xgain.xq1a.qnpn13g2[ic] @q.xdut.xgain.xq1b.qnpn13g2[ic]
save xdut.vcc_rf xdut.col xdut.xgain.q1c xdut.xbuf.e3 xdut.xbuf.e4 xdut.vbias xdut.xbias.d2 xdut.xbias.d3 xdut.xbias.e3r
save xdut.xgain.base xdut.xgain.cbase xdut.xbuf.b3 xdut.vb3 xdut.xbias.bb
tran 0.5n 2400n
let vce2 = v(xdut.col) - v(xdut.xgain.q1c)
let vce3 = v(xdut.vcc_rf) - v(xdut.xbuf.e3)
let vce4 = v(xdut.xbuf.e3) - v(xdut.xbuf.e4)
let vced3 = v(xdut.xbias.d3) - v(xdut.xbias.e3r)
let vb1 = abs(v(xdut.xgain.base))
let vb2 = abs(v(xdut.xgain.cbase))
let vb3 = abs(v(xdut.xbuf.b3))
let vb4 = abs(v(xdut.vb3))
let vbb = abs(v(xdut.xbias.bb))
let vbd2 = abs(v(xdut.xbias.d2))
let vbd3 = abs(v(xdut.xbias.d3))
let ivcc = -vcc#branch
meas tran pulse_vce_q2 max vce2
meas tran pulse_vce_q3 max vce3
meas tran pulse_vce_q4 max vce4
let pulse_vce_max_v = pulse_vce_q2
foreach other pulse_vce_q3 pulse_vce_q4
  if $other > pulse_vce_max_v
    let pulse_vce_max_v = $other
  end
end
meas tran pulse_base_q1 find v(xdut.xgain.base) at=1799n
meas tran pulse_base_q2 find v(xdut.xgain.cbase) at=1799n
meas tran pulse_base_q3 find v(xdut.xbuf.b3) at=1799n
print pulse_vce_max_v pulse_base_q1 pulse_base_q2 pulse_base_q3
.endc
.end
