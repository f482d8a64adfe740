source [file join [file dirname [info script]] benchlib.tcl]

# SETTING CHANGE WHILE AWAKE
# The chip moves lowband and trim together, to the code that the tester recorded for the new
# setting. Each direction starts awake from the operating point, changes at 50 ns, and takes the
# gain of a small 4 GHz tone over 250 to 270 ns (80 periods), 200 ns after the change. The tone
# starts 10 ns ahead of its window, and steps are limited to 1 ns, so the run before it is cheap.
set change 50e-9
set window {250e-9 270e-9}
set tone_start 240e-9

# CODES
set tables [::jaslna::bench::trim_tables {full low}]
set result [::jaslna::trim::run_settings [::jaslna::bench::part] [list ::jaslna::bench::lookup $tables]]
set codes [dict create full [dict get $result full code] low [dict get $result low code]]

# SMALL-SIGNAL S21 AT 4 GHZ in each setting at its own code
set body "[::jaslna::bench::rf_drive]\n.param code=5\n.control\nset num_threads=1"
foreach setting {full low} {
    append body "\nalterparam lowband=[expr {$setting eq "low"}]\nalterparam code=[dict get $codes $setting]"
    append body "\nreset\nac lin 1 4g 4g\nlet s21_$setting = db(2*v(rfout)/v(src))\nprint s21_$setting"
}
append body "\n.endc"
set small [::jaslna::bench::figures \
    [::jaslna::bench::simulate switch_ac "jaslna S21 at 4 GHz in both settings" $body] {s21_full s21_low}]

# Pin drive that steps from one level to the other at the change, through the benches' 1 kohm.
proc step {name node before after} {
    global change
    set edge [expr {$change + 100e-12}]
    return "vstep_$name ${node}src 0 pwl(0 {$before*vdd} $change {$before*vdd} $edge {$after*vdd})\nrstep_$name ${node}src $node 1k"
}

# TRANSIENTS, one direction each
set vce_max 0
foreach {direction from to} {to_low full low to_full low full} {
    set pins [list [step lowband sw_lowband [expr {$from eq "low"}] [expr {$to eq "low"}]]]
    foreach bit {3 2 1 0} {
        set before [expr {([dict get $codes $from] >> $bit) & 1}]
        set after [expr {([dict get $codes $to] >> $bit) & 1}]
        lappend pins [step t$bit sw_t$bit $before $after]
    }
    lassign $window from_time to_time
    set body [join [list \
        [::jaslna::bench::pd_low] \
        {*}$pins \
        "vsrc src 0 dc 0 sin(0 10m 4g $tone_start)" \
        "rsrc src rfin 50" \
        "rload rfout 0 50" \
        "cload rfout 0 150f" \
        "xdut rfin rfout vcc 0 iref pd sw_lowband sw_t3 sw_t2 sw_t1 sw_t0 jaslna" \
        ".param code=5" \
        ".control" \
        "set num_threads=1" \
        "save src rfout [join $::jaslna::bench::vce_nets]" \
        "tran 40p [expr {$to_time + 2e-9}] 0 1n" \
        [::jaslna::bench::vce_probes] \
        [::jaslna::bench::tone out v(rfout) 4 $from_time $to_time] \
        [::jaslna::bench::tone src v(src) 4 $from_time $to_time] \
        "let gain_db = db(2 * out_amp / src_amp)" \
        "print gain_db"] \n]
    set names gain_db
    foreach device $::jaslna::bench::vce_devices {
        append body "\nmeas tran vce_$device max vce_$device from=$change to=[expr {$change + 200e-9}]"
        lappend names vce_$device
    }
    append body "\nprint [join [lrange $names 1 end]]\n.endc"
    set values [::jaslna::bench::figures [::jaslna::bench::simulate switch_$direction \
        "jaslna lowband and trim changed together, $from to $to band" $body] $names]

    set error [expr {[dict get $values gain_db] - [dict get $small s21_$to]}]
    ::jaslna::bench::report gain_error_${direction}_db $error
    ::jaslna::bench::report gain_error_db $error
    foreach device $::jaslna::bench::vce_devices {
        set vce_max [expr {max($vce_max, [dict get $values vce_$device])}]
    }
}
::jaslna::bench::report vce_max_v $vce_max
::jaslna::bench::report s21_full_4ghz_db [dict get $small s21_full]
::jaslna::bench::report s21_low_4ghz_db [dict get $small s21_low]
::jaslna::bench::report full_code [dict get $codes full]
::jaslna::bench::report low_code [dict get $codes low]
