source [file join [file dirname [info script]] benchlib.tcl]

# LARGEST INPUT
set input_dbm -6                                ; # fast_hot Q4 Vce: 1.46 V at -5 dBm, 1.37 V at -6 dBm, against 1.45 V (1.5 V less 50 mV)

namespace eval ::jaslna::overdrive {
    variable devices {q1 q2 q3 q4 qb qd2 qd3}
    variable nets {
        src rfout xdut.vcc_rf xdut.col xdut.xgain.q1c xdut.xbuf.e3 xdut.xbuf.e4
        xdut.vbias xdut.xbias.d2 xdut.xbias.d3 xdut.xbias.e3r
    }
}

proc ::jaslna::overdrive::emf {dbm} {
    return [format %.6g [expr {2 * sqrt(2 * 50 * 1e-3 * 10 ** ($dbm / 10.0))}]]
}

# Every HBT by the nets at its terminals, since extraction renumbers the devices.
proc ::jaslna::overdrive::probes {} {
    return [join [list \
        "let vce_q1 = v(xdut.xgain.q1c)" \
        "let vce_q2 = v(xdut.col) - v(xdut.xgain.q1c)" \
        "let vce_q3 = v(xdut.vcc_rf) - v(xdut.xbuf.e3)" \
        "let vce_q4 = v(xdut.xbuf.e3) - v(xdut.xbuf.e4)" \
        "let vce_qb = v(xdut.vbias)" \
        "let vce_qd2 = v(xdut.xbias.d2)" \
        "let vce_qd3 = v(xdut.xbias.d3) - v(xdut.xbias.e3r)"] \n]
}

# TONE RUNS
# All levels run in one ngspice session with alterparam and reset, and every figure carries the
# level's index. The gain is taken over the last 137 periods (20 ns), and the highest Vce over
# the whole tone, its arrival included.
#
# Trapezoidal integration replaces the configured gear here. At 0 dBm and reltol=1e-4 it runs
# 1.4 times faster than gear and lands nearer a run at reltol=1e-5 (Q4 9 mV high against 14 mV,
# the gain 0.2 dB high against 0.3 dB).
proc ::jaslna::overdrive::run {name title code levels stop step vce} {
    variable devices
    variable nets
    set start [expr {$stop - 20e-9}]

    set body [join [list \
        [::jaslna::bench::pd_low] \
        "vsrc src 0 dc 0 sin(0 {amplitude} 6.85g 0)" \
        "rsrc src rfin 50" \
        "rload rfout 0 50" \
        "cload rfout 0 150f" \
        "xdut rfin rfout vcc 0 iref pd trim3 trim2 trim1 trim0 jaslna" \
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
            "save [join [expr {$vce ? $nets : {src rfout}}]]" \
            "tran $step $stop 0 $step" \
            [::jaslna::bench::tone out_$index v(rfout) 6.85 $start $stop] \
            [::jaslna::bench::tone src_$index v(src) 6.85 $start $stop] \
            "let gain_db_$index = db(2 * out_${index}_amp / src_${index}_amp)" \
            "print gain_db_$index"] \n]
        lappend names gain_db_$index

        if {$vce} {
            append body \n[probes]
            set highest {}
            foreach device $devices {
                append body "\nmeas tran vce_${device}_$index max vce_$device"
                lappend highest vce_${device}_$index
            }
            append body "\nprint $highest"
            lappend names {*}$highest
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
set values [lindex [::jaslna::overdrive::run overdrive "jaslna at $input_dbm dBm and 6.85 GHz, code $code" \
    $code [list $input_dbm] 60e-9 4p 1] 0]
set vce_max 0
foreach device $::jaslna::overdrive::devices {
    set vce [dict get $values vce_$device]
    ::jaslna::bench::report vce_${device}_v $vce
    set vce_max [expr {max($vce_max, $vce)}]
}
::jaslna::bench::report vce_max_v $vce_max
::jaslna::bench::report gain_db [dict get $values gain_db]
::jaslna::bench::report compression_db [expr {$s21_db - [dict get $values gain_db]}]
::jaslna::bench::report input_dbm $input_dbm
::jaslna::bench::report code $code

# P1DB AT TYPICAL
if {[::jaslna::bench::env SIGNOFF_CORNER] eq "typical"} {
    set levels {-24 -22 -21 -20 -19 -17}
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
