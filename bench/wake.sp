jaslna wake-up, operation and sleep without RF
.include ../spice/jaslna.spice
.include sources.spice
.param vdd=1.8 code=5 lowband=0 iref_scale=1 pad_spread=1 lin_spread=1 lin_q=10 lin_end_cap=0
.param t_wake=100n t_sleep=1600n t_rewake=10u

* PD
vpd pdsrc 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+100p} 0 {t_sleep} 0 {t_sleep+100p} {vdd} {t_rewake} {vdd} {t_rewake+100p} 0)
rpd pdsrc pd 1k

* RF PORTS, IDLE
rsrc rfin 0 50
rload rfout 0 50
cload rfout 0 150f

xdut rfin rfout vcc 0 iref pd lowband trim3 trim2 trim1 trim0 jaslna

.control
set num_threads=1

* CASES
* 0, 1 and 2 run the lowest, nominal and highest codes through wake, operation and sleep,
* 3 leaves the iref pin open with pd low, and 4 sleeps for 200 ns only.
foreach case 0 1 2 3 4
  alterparam code=5
  alterparam iref_open=0
  alterparam t_rewake=10u
  set stop = 3000n
  if $case = 0
    alterparam code=0
  end
  if $case = 2
    alterparam code=15
  end
  if $case = 3
    alterparam iref_open=1
    set stop = 1500n
  end
  if $case = 4
    alterparam t_rewake=1800n
    set stop = 2400n
  end
  reset

  save vcc vcc#branch viref#branch l.xdut.xlp.lcoil#branch
  save xdut.vcc_rf xdut.xcore.col xdut.xcore.xgain_q1c xdut.xcore.xbuf_e3 xdut.xcore.xbuf_e4 xdut.xcore.vbias xdut.xcore.xbias_d2 xdut.xcore.xbias_d3 xdut.xcore.xbias_e3r
  save xdut.xcore.xgain_base xdut.xcore.xgain_cbase xdut.xcore.xbuf_b3 xdut.xcore.vb3 xdut.xcore.xbias_bb
  * A 2 ns step limit gave every figure within 0.3 ns and 1% of a 0.5 ns limit, in half the time.
  tran 0.5n $stop 0 2n

  * every HBT: Q1, Q2, Q3, Q4, Qb, Qd2, Qd3
  let vce_1 = v(xdut.xcore.xgain_q1c)
  let vce_2 = v(xdut.xcore.col) - v(xdut.xcore.xgain_q1c)
  let vce_3 = v(xdut.vcc_rf) - v(xdut.xcore.xbuf_e3)
  let vce_4 = v(xdut.xcore.xbuf_e3) - v(xdut.xcore.xbuf_e4)
  let vce_b = v(xdut.xcore.vbias)
  let vce_d2 = v(xdut.xcore.xbias_d2)
  let vce_d3 = v(xdut.xcore.xbias_d3) - v(xdut.xcore.xbias_e3r)
  let vb_1 = abs(v(xdut.xcore.xgain_base))
  let vb_2 = abs(v(xdut.xcore.xgain_cbase))
  let vb_3 = abs(v(xdut.xcore.xbuf_b3))
  let vb_4 = abs(v(xdut.xcore.vb3))
  let vb_b = abs(v(xdut.xcore.xbias_bb))
  let vb_d2 = abs(v(xdut.xcore.xbias_d2))
  let vb_d3 = abs(v(xdut.xcore.xbias_d3))
  let ivcc = -vcc#branch
  * The gain stage's collector current is read in Lp, because extraction renumbers the HBTs.
  let iq1 = -l.xdut.xlp.lcoil#branch

  * highest Vce over the whole run
  let vce_max_v = 0
  foreach device 1 2 3 4 b d2 d3
    meas tran vce_high max vce_$device
    if vce_high > vce_max_v
      let vce_max_v = vce_high
    end
  end

  if $case < 3
    * lowest Vce while awake and settled, highest base from 1 us after pd rises
    let vce_min_v = 10
    let sleep_base_max_v = 0
    foreach device 1 2 3 4 b d2 d3
      meas tran vce_low min vce_$device from=1500n to=1590n
      meas tran vb_high max vb_$device from=2600n to=3000n
      if vce_low < vce_min_v
        let vce_min_v = vce_low
      end
      if vb_high > sleep_base_max_v
        let sleep_base_max_v = vb_high
      end
    end

    meas tran iq1_settled avg iq1 from=1500n to=1590n
    let iq1_error = abs(iq1 / iq1_settled - 1)
    meas tran t_settled when iq1_error=0.02 fall=last
    let settle_ns = (t_settled - 100n) * 1e9
    meas tran iq1_peak max iq1 from=100n to=1500n
    let overshoot_pct = (iq1_peak / iq1_settled - 1) * 100
    meas tran ivcc_sleep avg ivcc from=2600n to=3000n
    meas tran iref_sleep avg viref#branch from=2600n to=3000n
    let sleep_current_ua = ivcc_sleep * 1e6
    let iref_sleep_ua = iref_sleep * 1e6
    print settle_ns overshoot_pct sleep_current_ua iref_sleep_ua vce_max_v vce_min_v sleep_base_max_v
  end
  if $case = 1
    let pvcc = ivcc * v(vcc)
    meas tran pvcc_awake avg pvcc from=1500n to=1590n
    let power_mw = pvcc_awake * 1e3
    print power_mw
    * waveforms for the datasheet, in the run folder
    wrdata wake_nominal.txt ivcc iq1 v(xdut.vcc_rf)
  end
  if $case = 3
    let noiref_vce_max_v = vce_max_v
    meas tran noiref_ivcc avg ivcc from=1000n to=1500n
    let noiref_supply_ua = noiref_ivcc * 1e6
    print noiref_vce_max_v noiref_supply_ua
  end
  if $case = 4
    let pulse_vce_max_v = vce_max_v
    meas tran pulse_base_q1 find v(xdut.xcore.xgain_base) at=1799n
    meas tran pulse_base_q2 find v(xdut.xcore.xgain_cbase) at=1799n
    meas tran pulse_base_q3 find v(xdut.xcore.xbuf_b3) at=1799n
    print pulse_vce_max_v pulse_base_q1 pulse_base_q2 pulse_base_q3
  end
end
.endc
.end
