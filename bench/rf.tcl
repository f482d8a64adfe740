source [file join [file dirname [info script]] benchlib.tcl]

set folder [::jaslna::bench::env SIGNOFF_DIR]
set temp [::jaslna::bench::env SIGNOFF_TEMP]
set code [dict get [::jaslna::bench::trim] code]
set touchstone [file join $folder jaslna.s2p]
set noise [file join $folder inoise.txt]
set resistor [file join $folder rppd_noise.txt]

# S-PARAMETERS
set body [join [list \
    [::jaslna::bench::pd_low] \
    "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50" \
    "v2 rfout 0 dc 0 ac 0 portnum 2 z0 50" \
    "cload rfout 0 150f" \
    [::jaslna::bench::dut] \
    ".param code=$code" \
    ".control" \
    "set num_threads=1" \
    "sp lin 196 0.5g 20g" \
    "let Rbase = 50" \
    [::jaslna::bench::write_touchstone $touchstone] \
    ".endc"] \n]
::jaslna::bench::simulate sparam "jaslna S-parameters at code $code, [::jaslna::bench::setting] band" $body

# NOISE
# A real 50 ohm source resistor, since port sources are noiseless; the load is a noiseless 50 ohm,
# as in a noise-figure meter. A lone rppd beside the amplifier checks that the kit's resistor is noisy.
set body [join [list \
    [::jaslna::bench::rf_drive noisy=0] \
    "ichk 0 rchk dc 0 ac 1" \
    "xrchk rchk 0 0 rppd w=0.5u l=3.7u b=0" \
    ".param code=$code" \
    ".control" \
    "set num_threads=1" \
    "noise v(rfout) vsrc lin 76 3.1g 10.6g" \
    "setplot noise1" \
    [::jaslna::bench::write_data $noise inoise_spectrum] \
    "noise v(rchk) ichk lin 3 1g 10g" \
    "setplot noise3" \
    [::jaslna::bench::write_data $resistor onoise_spectrum] \
    "ac lin 1 1g 1g" \
    "let rppd_ohm = mag(v(rchk))" \
    "print rppd_ohm" \
    "ac lin 1 6.85g 6.85g" \
    "let s21_6850_db = db(2 * v(rfout) / v(src))" \
    "print s21_6850_db" \
    "ac lin 1 10.6g 10.6g" \
    "let s21_10600_db = db(2 * v(rfout) / v(src))" \
    "print s21_10600_db" \
    ".endc"] \n]
set text [::jaslna::bench::simulate noise "jaslna noise at code $code, [::jaslna::bench::setting] band" $body]
set spot [::jaslna::bench::figures $text {rppd_ohm s21_6850_db s21_10600_db}]
set rppd_ohm [dict get $spot rppd_ohm]

# FIGURES
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
cd $::jaslna::bench::root
set band [expr {[::jaslna::bench::lowband] ? {3.1e9 4.8e9} : {3.1e9 10.6e9}}]
puts [exec $python -m measure.rf --s2p $touchstone --noise $noise --rs 50 --temp $temp --band {*}$band]
# The NF is worthless if the kit's resistors are silent, so a lone rppd must give 4kTR within 5%.
set check [exec $python -m measure.rf --resistor-noise $resistor --rs $rppd_ohm --temp $temp]
if {![regexp {resistor_noise_ratio = (\S+)} $check -> ratio] || abs($ratio - 1.0) > 0.05} {
    puts stderr "rppd noise check failed: $check"
    exit 1
}
puts $check
::jaslna::bench::report code $code
::jaslna::bench::report rppd_ohm $rppd_ohm
::jaslna::bench::report s21_6850_db [dict get $spot s21_6850_db]
::jaslna::bench::report s21_10600_db [dict get $spot s21_10600_db]
