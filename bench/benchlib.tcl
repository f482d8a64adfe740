package require Tcl 8.6

namespace eval ::jaslna::bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Every HBT, and the nets at its terminals
    variable vce_devices {q1 q2 q3 q4 qb qd2 qd3}
    variable vce_nets {
        xdut.vcc_rf xdut.xcore.col xdut.xcore.xgain_q1c xdut.xcore.xbuf_e3 xdut.xcore.xbuf_e4
        xdut.xcore.vbias xdut.xcore.xbias_d2 xdut.xcore.xbias_d3 xdut.xcore.xbias_e3r
    }

    variable s11_frequency 3.1e9    ;# the low band's S11 in the trim sweep

    # Bench parameters and their defaults
    variable parameters {
        lowband 0
        iref_scale 1
        pad_spread 1
        lin_spread 1
        lin_q 10
        lin_end_cap 0
    }
}

source [file join $::jaslna::bench::root trim jaslna_trim.tcl]
package require jaslna_trim 1.0

proc ::jaslna::bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

# GAIN SETTING
# A row taken at lowband=1 makes signoff set the parameter in the header and in SIGNOFF_LOWBAND.
# Without it the macro runs in the full band, and the decks set lowband=0 themselves.
proc ::jaslna::bench::lowband {} {
    if {![info exists ::env(SIGNOFF_LOWBAND)] || $::env(SIGNOFF_LOWBAND) eq ""} {
        return 0
    }
    set value $::env(SIGNOFF_LOWBAND)
    if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
        error "SIGNOFF_LOWBAND is '$value', not 0 or 1"
    }
    return [expr {int($value)}]
}

proc ::jaslna::bench::setting {} {
    return [expr {[lowband] ? "low" : "full"}]
}

# The frequency at which the setting is trimmed and judged: 6.85 GHz full band, 4 GHz low band.
proc ::jaslna::bench::carrier {} {
    return [::jaslna::trim::frequency [setting]]
}

proc ::jaslna::bench::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::jaslna::bench::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# NETLIST
# signoff supplies the leaf cells in $SIGNOFF_NETLIST, so the top level is read with the
# includes of those leaves left out and every other include given its whole path. A block
# bench that feeds its blocks itself leaves out the macro's bench sources.
proc ::jaslna::bench::netlist {{sources 1}} {
    variable root
    set cells [read_file [env SIGNOFF_NETLIST]]
    set defined [lmap {- name} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} [string tolower $cells]] {set name}]
    set lines [list ".include \"[env SIGNOFF_HEADER]\"" ".include \"[env SIGNOFF_NETLIST]\""]
    set folder [file join $root spice]
    foreach line [split [read_file [file join $folder jaslna.spice]] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set path [file join $folder $name]
            set text [string tolower [read_file $path]]
            set leaf 0
            foreach {- subckt} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} $text] {
                if {$subckt in $defined} {set leaf 1}
            }
            if {!$leaf} {lappend lines ".include \"$path\""}
        } else {
            lappend lines $line
        }
    }
    if {$sources} {
        lappend lines ".include \"[file join $root bench sources.spice]\""
    }
    lappend lines {*}[defaults]
    return [join $lines \n]
}

# A parameter that a row sets is in the header already, so only those that signoff
# leaves unset get their defaults.
proc ::jaslna::bench::defaults {} {
    variable parameters
    set lines {}
    foreach {name value} $parameters {
        set key SIGNOFF_[string toupper $name]
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            lappend lines ".param $name=$value"
        }
    }
    return $lines
}

# NGSPICE RUN
# A run fails on any error line, a non-zero exit or a missing figure, never on a figure's value.
# A bench that builds its own netlist passes it as circuit.
proc ::jaslna::bench::simulate {name title body {sources 1} {circuit ""}} {
    set folder [file normalize [env SIGNOFF_DIR]]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    if {$circuit eq ""} {
        set circuit [netlist $sources]
    }
    write_file $deck "$title\n$circuit\n$body\n.end\n"

    # ngspice runs in the run folder, where the control sections write their files. stderr goes
    # to a file of its own, so that no message lands inside a printed number.
    set previous [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2> $messages} message options]
    cd $previous
    if {$failed} {
        set status [dict get $options -errorcode]
        if {![file exists $log] || [lindex $status 0] ne "CHILDSTATUS"} {
            error "ngspice did not run for $name: $message"
        }
        error "ngspice exited with [lindex $status 2] in $name (see $log)"
    }

    # ngspice exits 0 when wrs2p or wrdata cannot open its file and says so only on stderr,
    # so that message fails the run.
    set text [read_file $log]
    foreach line [split "$text\n[read_file $messages]" \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|failed!|no such vector|no such file or directory} $line]} {
            error "ngspice failed in $name: [string trim $line] (see $log)"
        }
    }
    return $text
}

proc ::jaslna::bench::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> key value]} {
            dict set found [string tolower $key] $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name is missing from the ngspice log"
        }
        set value [dict get $found $name]
        if {![::jaslna::trim::Finite $value]} {
            error "figure $name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# FILES WRITTEN BY NGSPICE
# A control section names every file it writes by its name alone, relative to the run folder.
# wrs2p lowercases the whole path it is given, so an absolute path through a checkout such as
# /home/User/jaslna names a folder that does not exist.
proc ::jaslna::bench::run_file {path} {
    set folder [file normalize [env SIGNOFF_DIR]]
    set name [file tail $path]
    if {[file normalize $path] ne [file join $folder $name]} {
        error "$path is not in the run folder $folder"
    }
    return $name
}

proc ::jaslna::bench::write_touchstone {path} {
    set name [run_file $path]
    if {$name ne [string tolower $name]} {
        error "$name has capitals, which wrs2p would lowercase"
    }
    return "wrs2p $name"
}

proc ::jaslna::bench::write_data {path vectors} {
    return "wrdata [run_file $path] $vectors"
}

# STIMULUS
# pd held low (awake) through the benches' 1 kohm.
proc ::jaslna::bench::pd_low {} {
    return "vpd pdsrc 0 0\nrpd pdsrc pd 1k"
}

# 50 ohm source and 50 ohm with 150 fF load; load_options go on the load resistor (noisy=0 for noise).
proc ::jaslna::bench::rf_drive {{load_options ""}} {
    return [join [list \
        [pd_low] \
        "vsrc src 0 dc 0 ac 1" \
        "rsrc src rfin 50" \
        [string trimright "rload rfout 0 50 $load_options"] \
        "cload rfout 0 150f" \
        [dut]] \n]
}

proc ::jaslna::bench::dut {} {
    return "xdut rfin rfout vcc 0 iref pd lowband trim3 trim2 trim1 trim0 jaslna"
}

# TRIM SWEEP
# All 16 codes of every setting run in one ngspice session, so a mismatch sample keeps its
# draw. Returns a dict of setting to a dict of code to S21 in dB. The low
# band's sweep also takes S11 at the bottom of its group, 3.1 GHz, and a caller that names
# s11_table receives it there as a dict of code to S11 in dB.
proc ::jaslna::bench::trim_tables {settings {s11_table ""}} {
    variable s11_frequency
    set body [rf_drive]
    append body "\n.param code=5\n.control\nset num_threads=1\n"
    set names {}
    # The pins' sources are altered in place, because a reset for each code would parse the
    # netlist again and take twice as long. The setting still takes a reset.
    set vdd [env SIGNOFF_VDD]
    foreach setting $settings {
        set frequency [::jaslna::trim::frequency $setting]
        append body "alterparam lowband=[expr {$setting eq "low"}]\nreset\n"
        for {set code 0} {$code < 16} {incr code} {
            set s21 s21_${setting}_$code
            foreach bit {3 2 1 0} {
                append body "alter vt$bit dc=[expr {$vdd * (($code >> $bit) & 1)}]\n"
            }
            if {$setting eq "low"} {
                # ngspice 45 gives a single point for ac lin 2, so the sweep takes three
                # (3.1, 3.55 and 4 GHz, each exact in binary) and leaves the middle one.
                append body "ac lin 3 $s11_frequency $frequency\n"
                append body "let gain = 2*v(rfout)/v(src)\nlet reflection = 2*v(rfin)/v(src) - 1\n"
                append body "let $s21 = db(gain\[2\])\nlet s11_low_$code = db(reflection\[0\])\n"
                append body "print $s21 s11_low_$code\n"
                lappend names $s21 s11_low_$code
            } else {
                append body "ac lin 1 $frequency $frequency\n"
                append body "let $s21 = db(2*v(rfout)/v(src))\nprint $s21\n"
                lappend names $s21
            }
        }
    }
    append body ".endc"
    set text [simulate trim_sweep "jaslna S21 over the trim codes, [join $settings " and "] band" $body]
    set values [figures $text $names]
    set tables [dict create]
    set s11 [dict create]
    foreach setting $settings {
        for {set code 0} {$code < 16} {incr code} {
            dict set tables $setting $code [dict get $values s21_${setting}_$code]
            if {$setting eq "low"} {
                dict set s11 $code [dict get $values s11_low_$code]
            }
        }
    }
    if {$s11_table ne ""} {
        upvar 1 $s11_table table
        set table $s11
    }
    return $tables
}

proc ::jaslna::bench::lookup {tables setting code} {
    return [dict get $tables $setting $code]
}

proc ::jaslna::bench::part {} {
    set part [env SIGNOFF_CORNER]
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        append part _seed$::env(SIGNOFF_SEED)
    }
    return $part
}

# Runs the production procedure on the simulated part in the bench's setting and returns its result dict.
proc ::jaslna::bench::trim {} {
    set setting [setting]
    set tables [trim_tables $setting]
    set record [file join [env SIGNOFF_DIR] trim_record.txt]
    return [::jaslna::trim::run [part] [list ::jaslna::bench::lookup $tables $setting] \
        -setting $setting -record $record]
}

# MEASUREMENTS

# Each HBT's Vce by the nets at its terminals, since extraction renumbers the devices.
proc ::jaslna::bench::vce_probes {} {
    return [join [list \
        "let vce_q1 = v(xdut.xcore.xgain_q1c)" \
        "let vce_q2 = v(xdut.xcore.col) - v(xdut.xcore.xgain_q1c)" \
        "let vce_q3 = v(xdut.vcc_rf) - v(xdut.xcore.xbuf_e3)" \
        "let vce_q4 = v(xdut.xcore.xbuf_e3) - v(xdut.xcore.xbuf_e4)" \
        "let vce_qb = v(xdut.xcore.vbias)" \
        "let vce_qd2 = v(xdut.xcore.xbias_d2)" \
        "let vce_qd3 = v(xdut.xcore.xbias_d3) - v(xdut.xcore.xbias_e3r)"] \n]
}

proc ::jaslna::bench::numbers {what values} {
    foreach value $values {
        if {![::jaslna::trim::Finite $value]} {
            error "$what: '$value' is not a finite number"
        }
    }
}

# Control lines that leave NAME_amp, the amplitude of one tone in a vector times the window,
# by correlation with sine and cosine over whole periods of the tone.
proc ::jaslna::bench::tone {name vector ghz from to} {
    return [join [list \
        "let ${name}_i = $vector * sin(2 * pi * ${ghz}e9 * time)" \
        "let ${name}_q = $vector * cos(2 * pi * ${ghz}e9 * time)" \
        "meas tran ${name}_i_int integ ${name}_i from=$from to=$to" \
        "meas tran ${name}_q_int integ ${name}_q from=$from to=$to" \
        "let ${name}_amp = sqrt(${name}_i_int^2 + ${name}_q_int^2)"] \n]
}

# The level at which a rising figure first reaches the threshold, interpolated linearly
# between the two levels around it. A sweep that starts at or above the threshold, or
# never reaches it, does not bracket it and fails.
proc ::jaslna::bench::crossing {levels values threshold} {
    numbers levels $levels
    numbers values $values
    numbers threshold [list $threshold]
    if {[llength $levels] < 2 || [llength $levels] != [llength $values]} {
        error "crossing: [llength $levels] levels against [llength $values] values"
    }
    set previous {}
    foreach level $levels value $values {
        if {[llength $previous] && $level <= [lindex $previous 0]} {
            error "crossing: levels must ascend, $level follows [lindex $previous 0]"
        }
        if {$value >= $threshold} {
            if {![llength $previous]} {
                error "crossing: the first level, $level, already reaches $threshold"
            }
            lassign $previous lower lower_value
            return [expr {$lower + ($level - $lower) * ($threshold - $lower_value) / ($value - $lower_value)}]
        }
        set previous [list $level $value]
    }
    error "crossing: no level up to [lindex $levels end] reaches $threshold"
}

# Smallest rise from one code to the next, in LSB: the whole rise over the number of steps.
proc ::jaslna::bench::smallest_step {values} {
    numbers steps $values
    if {[llength $values] < 2} {
        error "smallest_step: needs two values or more"
    }
    set lsb [expr {double([lindex $values end] - [lindex $values 0]) / ([llength $values] - 1)}]
    if {$lsb <= 0} {
        error "smallest_step: the values do not rise from the first to the last"
    }
    set smallest Inf
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        set smallest [expr {min($smallest, ($high - $low) / $lsb)}]
    }
    return $smallest
}

proc ::jaslna::bench::report {name value} {
    puts [format "%s = %.6g" $name $value]
}
