* SUPPLY
vcc vcc 0 {vdd}

* REFERENCE CURRENT
* 50 uA at 27 C, PTAT, through an hv PMOS mirror on its own supply, so the macro's vcc pin is measured alone.
* iref_scale is the reference's own error (1 nominal), and the including deck or bench sets it.
vref vref 0 {vdd}
bptat prd 0 i={iref_scale*50u*(temper+273.15)/300.15}
xmrd prd prd vref vref sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xmro irefsrc prd vref vref sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
* iref_open=1 leaves the pin open for the case with no reference. Driving the mirror with exactly
* zero instead leaves its gate node undefined at -40 C, and the operating point fails.
ropen irefsrc irefsw {1m+iref_open*1e12}
viref irefsw iref 0                              ; pin current probe
.param iref_open=0

* TRIM PINS
vt3 t3s 0 {vdd*floor(code/8)}
vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k


* GAIN SETTING PIN
vlowband lowbands 0 {vdd*lowband}
rlowband lowbands lowband 1k
