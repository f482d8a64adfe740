package require Tcl 8.6
package provide jaslna_trim 1.0

namespace eval ::jaslna::trim {
    variable target_db 12.84      ;# S21 at 6.85 GHz, typical corner, code 5, the core extracted flat
    variable low_target_db 16.58  ;# S21 at 4 GHz, low band: typical at code 5 reads 16.65
    variable nominal_code 5
    variable limit_db 1.0

    # Readings are decimal, so two codes that are equally far from the
    # target in decimal can differ by a few ulp in binary. Differences
    # below this are treated as ties, and a part exactly limit_db off is
    # still trimmed.
    variable tolerance_db 1e-9

    variable code_count 16

    # Gain settings
    variable settings {full low}
    variable frequencies {full 6.85e9 low 4e9}

    namespace export frequency pick run run_settings
}

# NUMBER CHECKS

proc ::jaslna::trim::Finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {abs($number) < Inf}]
}

proc ::jaslna::trim::Plain {value} {
    regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc ::jaslna::trim::Fail {kind message} {
    return -code error -level 2 -errorcode [list JASLNA TRIM $kind] $message
}

# Returns the problem with one reading, or an empty string if it is usable.
proc ::jaslna::trim::Problem {value} {
    if {$value eq ""} {
        return "measurement returned an empty result"
    }
    if {![string is double -strict $value]} {
        return "measurement returned '$value', not a number in dB"
    }
    if {![Finite $value]} {
        return "measurement returned '$value', not a finite number in dB"
    }
    if {![Plain $value]} {
        return "measurement returned '$value', not a plain decimal number in dB"
    }
    return ""
}

# SETTINGS

proc ::jaslna::trim::CheckSetting {setting prefix} {
    variable settings
    if {$setting ni $settings} {
        Fail USAGE "${prefix}unknown setting '$setting', expected [join $settings " or "]"
    }
}

proc ::jaslna::trim::frequency {setting} {
    variable frequencies
    CheckSetting $setting ""
    return [dict get $frequencies $setting]
}

proc ::jaslna::trim::Target {setting} {
    variable target_db
    variable low_target_db
    if {$setting eq "low"} {
        return $low_target_db
    }
    return $target_db
}

# CODE SELECTION

proc ::jaslna::trim::Nearest {table target prefix} {
    variable nominal_code
    variable tolerance_db
    variable code_count

    foreach code [dict keys $table] {
        if {![regexp {^(0|[1-9][0-9]*)$} $code] || $code >= $code_count} {
            Fail TABLE "${prefix}table holds '$code', which is not a trim code"
        }
    }
    for {set code 0} {$code < $code_count} {incr code} {
        if {![dict exists $table $code]} {
            Fail TABLE "${prefix}code $code: missing from the table"
        }
        set problem [Problem [dict get $table $code]]
        if {$problem ne ""} {
            Fail MEASURE "${prefix}code $code: $problem"
        }
    }

    # Visit codes nearest nominal first, lower code first on equal
    # distance, and move on only for a clearly smaller miss.
    set order {}
    for {set code 0} {$code < $code_count} {incr code} {
        lappend order [list [expr {abs($code - $nominal_code)}] $code]
    }
    set best ""
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $order]] {
        set code [lindex $entry 1]
        set miss [expr {abs([dict get $table $code] - $target)}]
        if {$best eq "" || $miss < $best_miss - $tolerance_db} {
            set best $code
            set best_miss $miss
        }
    }
    return $best
}

proc ::jaslna::trim::pick {table} {
    variable target_db
    return [Nearest $table $target_db ""]
}

# OPTIONS

proc ::jaslna::trim::CheckTarget {target prefix} {
    if {![Finite $target]} {
        Fail USAGE "${prefix}target '$target' is not a finite number in dB"
    }
}

# Each value is checked as it is read, so the first bad option is the one
# reported.
proc ::jaslna::trim::Options {part arguments defaults {checks {}}} {
    if {[llength $arguments] % 2} {
        Fail USAGE "part $part: option '[lindex $arguments end]' has no value"
    }
    set names [dict keys $defaults]
    if {[llength $names] > 1} {
        set expected "[join [lrange $names 0 end-1] ", "] or [lindex $names end]"
    } else {
        set expected [lindex $names 0]
    }

    set options $defaults
    foreach {option value} $arguments {
        if {![dict exists $defaults $option]} {
            Fail USAGE "part $part: unknown option '$option', expected $expected"
        }
        if {[dict exists $checks $option]} {
            [dict get $checks $option] $value "part $part: "
        }
        dict set options $option $value
    }
    return $options
}

# PRODUCTION RUN

# The record is whitespace separated, so the part name must be one word.
proc ::jaslna::trim::CheckPart {part} {
    if {$part eq "" || [regexp {\s} $part]} {
        Fail USAGE "part '$part': name must be one word without whitespace"
    }
}

proc ::jaslna::trim::Record {path line} {
    set channel [open $path a]
    try {
        puts $channel $line
    } finally {
        close $channel
    }
}

proc ::jaslna::trim::run {part measure args} {
    variable nominal_code
    variable limit_db
    variable tolerance_db
    variable code_count

    CheckPart $part

    # Options
    set options [Options $part $args {-record "" -setting "" -target ""} \
        {-setting CheckSetting -target CheckTarget}]
    set record [dict get $options -record]
    set setting [dict get $options -setting]
    set target [dict get $options -target]
    set label "part $part"
    if {$setting eq ""} {
        set setting full
    } else {
        set label "part $part $setting band"
    }
    if {$target eq ""} {
        set target [Target $setting]
    }

    # Measure every code
    set table [dict create]
    for {set code 0} {$code < $code_count} {incr code} {
        if {[catch {uplevel #0 [linsert $measure end $code]} value]} {
            Fail MEASURE "$label code $code: measurement failed: $value"
        }
        set problem [Problem $value]
        if {$problem ne ""} {
            Fail MEASURE "$label code $code: $problem"
        }
        dict set table $code $value
    }

    # Select and judge
    set best [Nearest $table $target "$label "]
    set s21 [expr {double([dict get $table $best])}]
    set nominal_s21 [expr {double([dict get $table $nominal_code])}]
    set offset [expr {$s21 - $target}]
    if {abs($offset) > $limit_db + $tolerance_db} {
        set status rejected
    } else {
        set status trimmed
    }
    set result [dict create \
        part $part \
        setting $setting \
        code $best \
        s21_db $s21 \
        nominal_s21_db $nominal_s21 \
        error_db $offset \
        nominal_error_db [expr {$nominal_s21 - $target}] \
        status $status]

    # Record
    if {$record ne ""} {
        Record $record [format "%s %d %.3f %.3f %s" $part $best $s21 $nominal_s21 $status]
    }

    return $result
}

# Trims the full band and then the low band, and records both codes on one line.
# measure is called with the setting and then the code.
proc ::jaslna::trim::run_settings {part measure args} {
    CheckPart $part

    # Options
    set record [dict get [Options $part $args {-record ""}] -record]

    # Trim each setting
    set status trimmed
    set result [dict create]
    foreach setting {full low} {
        set trim [run $part [linsert $measure end $setting] -setting $setting]
        if {[dict get $trim status] eq "rejected"} {
            set status rejected
        }
        dict set result $setting $trim
    }
    dict set result status $status

    # Record
    if {$record ne ""} {
        set line $part
        foreach setting {full low} {
            set trim [dict get $result $setting]
            append line [format " %d %.3f %.3f" [dict get $trim code] \
                [dict get $trim s21_db] [dict get $trim nominal_s21_db]]
        }
        Record $record "$line $status"
    }

    return $result
}
