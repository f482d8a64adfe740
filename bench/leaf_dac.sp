jaslna_dac smallest code step over one mismatch draw
.param vdd=1.8 code=5

* SUPPLY AND REFERENCE
vcc vcc 0 {vdd}
iref vcc nref 50u

* LOADS
* The bias block's diode fingers hold pdac and pfix where they sit in the macro, at every corner.
* A 0 V source in series with each reads the DAC's current.
xmdac pload pload vcc vcc sg13_hv_pmos w=80u l=1u ad=27.2p as=27.2p pd=161u ps=161u
xmfix fload fload vcc vcc sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
vpdac pload pdac 0
vpfix fload pfix 0

* TRIM BITS, through 1 kohm as from the input buffers
vt3 t3s 0 {vdd*floor(code/8)}
vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

xdut nref pdac pfix t3 t2 t1 t0 0 jaslna_dac

.control
set num_threads=1
* Every code runs in this one deck, so all of them see the same mismatch draw.
* The nominal step is Inom/8, 25 uA with iref at 50 uA.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  op
  let now = i(vpdac)
  if $code = 1
    let ratio = (now - $previous) / 25u
    set worst = "$&ratio"
  end
  if $code > 1
    let ratio = (now - $previous) / 25u
    if ratio < $worst
      set worst = "$&ratio"
    end
  end
  if $code = 5
    let inom_ua = now * 1e6
    print inom_ua
  end
  set previous = "$&now"
end
let step_ratio_min = $worst
print step_ratio_min
.endc
.end
