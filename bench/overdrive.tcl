source [file join [file dirname [info script]] benchlib.tcl]

# LARGEST INPUT, by setting
# Full band at fast_hot, Q4's Vce: 1.46 V at -5 dBm, 1.37 V at -6 dBm, against 1.45 V (1.5 V less 50 mV).
set largest_dbm {full -6 low -9.5}
set input_dbm [dict get $largest_dbm [::jaslna::bench::setting]]
set ghz [expr {[::jaslna::bench::carrier] / 1e9}]

namespace eval ::jaslna::overdrive {}

proc ::jaslna::overdrive::emf {dbm} {
    return [format %.6g [expr {2 * sqrt(2 * 50 * 1e-3 * 10 ** ($dbm / 10.0))}]]
}

# TONE RUNS
# All levels run in one ngspice session with alterparam and reset, and every figure carries the
# level's index. The gain is taken over the last 20 ns, a whole number of periods at 6.85 and at
# 4 GHz, and the highest Vce over the whole tone, its arrival included.
#
# Trapezoidal integration replaces the configured gear here. At 0 dBm and reltol=1e-4 it runs
# 1.4 times faster than gear and lands nearer a run at reltol=1e-5 (Q4 9 mV high against 14 mV,
# the gain 0.2 dB high against 0.3 dB).
proc ::jaslna::overdrive::run {name title code levels stop step vce} {
    set start [expr {$stop - 20e-9}]
    set ghz [expr {[::jaslna::bench::carrier] / 1e9}]

    set body [join [list \
        [::jaslna::bench::pd_low] \
        "vsrc src 0 dc 0 sin(0 {amplitude} ${ghz}g 0)" \
        "rsrc src rfin 50" \
        "rload rfout 0 50" \
        "cload rfout 0 150f" \
        [::jaslna::bench::dut] \
        ".param code=$code amplitude=[emf [lindex $levels 0]]" \
        ".options method=trap" \
        ".control" \
        "set num_threads=1"] \n]
    set names {}
    set index 0
    foreach level $levels {
        append body \n[join [list \
            "alterparam amplitude=[emf $level]" \
            "reset" \
            "save src rfin rfout [expr {$vce ? [join $::jaslna::bench::vce_nets] : {}}]" \
            "tran $step $stop 0 $step" \
            [::jaslna::bench::tone out_$index v(rfout) $ghz $start $stop] \
            [::jaslna::bench::tone src_$index v(src) $ghz $start $stop] \
            "let gain_db_$index = db(2 * out_${index}_amp / src_${index}_amp)" \
            "print gain_db_$index"] \n]
        lappend names gain_db_$index

        if {$vce} {
            append body \n[::jaslna::bench::vce_probes]
            set highest {}
            foreach device $::jaslna::bench::vce_devices {
                append body "\nmeas tran vce_${device}_$index max vce_$device"
                lappend highest vce_${device}_$index
            }
            append body "\nlet pad_abs = abs(v(rfin))\nmeas tran pad_peak_$index max pad_abs"
            append body "\nprint $highest pad_peak_$index"
            lappend names {*}$highest pad_peak_$index
        }
        incr index
    }
    append body "\n.endc"

    set figures [::jaslna::bench::figures [::jaslna::bench::simulate $name $title $body] $names]
    set result {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        set values [dict create]
        dict for {key value} $figures {
            if {[regexp "^(.*)_$index\$" $key -> base]} {
                dict set values $base $value
            }
        }
        lappend result $values
    }
    return $result
}

# TRIM
set trimmed [::jaslna::bench::trim]
set code [dict get $trimmed code]
set s21_db [dict get $trimmed s21_db]

# OVERDRIVE RUN
# 60 ns is four time constants of the follower's Cc with its 4 kohm, so Q4's Vce, which rises
# with them, ends within 5 mV of its settled value.
set values [lindex [::jaslna::overdrive::run overdrive "jaslna at $input_dbm dBm and $ghz GHz, code $code, [::jaslna::bench::setting] band" \
    $code [list $input_dbm] 60e-9 4p 1] 0]
set vce_max 0
foreach device $::jaslna::bench::vce_devices {
    set vce [dict get $values vce_$device]
    ::jaslna::bench::report vce_${device}_v $vce
    set vce_max [expr {max($vce_max, $vce)}]
}
::jaslna::bench::report vce_max_v $vce_max
::jaslna::bench::report gain_db [dict get $values gain_db]
::jaslna::bench::report compression_db [expr {$s21_db - [dict get $values gain_db]}]
::jaslna::bench::report input_dbm $input_dbm
# The ESD pair must stay below conduction at the pad.
::jaslna::bench::report pad_peak_v [dict get $values pad_peak]
::jaslna::bench::report code $code

# P1DB AT TYPICAL, full band
if {[::jaslna::bench::env SIGNOFF_CORNER] eq "typical" && ![::jaslna::bench::lowband]} {
    set levels {-22 -21 -20 -19}
    set sweep [::jaslna::overdrive::run p1db "jaslna power sweep at 6.85 GHz, code $code" \
        $code $levels 30e-9 5p 0]

    set table "input_dbm gain_db compression_db\n"
    set compressions {}
    foreach level $levels values $sweep {
        set compression [expr {$s21_db - [dict get $values gain_db]}]
        append table [format "%g %.4f %.4f\n" $level [dict get $values gain_db] $compression]
        lappend compressions $compression
    }
    ::jaslna::bench::write_file [file join [::jaslna::bench::env SIGNOFF_DIR] p1db_sweep.txt] $table
    set p1db [::jaslna::bench::crossing $levels $compressions 1]
    ::jaslna::bench::report p1db_dbm $p1db
}
