package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file normalize [info script]]]] jaslna_trim.tcl]
package require jaslna_trim 1.0

# TABLES

set rising {
     0  7.90   1  8.45   2  8.98   3  9.49   4  9.97   5 10.43   6 10.86   7 11.27
     8 11.66   9 12.03  10 12.38  11 12.70  12 13.00  13 13.27  14 13.52  15 13.74
}

set falling {
    15  7.90  14  8.45  13  8.98  12  9.49  11  9.97  10 10.43   9 10.86   8 11.27
     7 11.66   6 12.03   5 12.38   4 12.70   3 13.00   2 13.27   1 13.52   0 13.74
}

set low {
     0  6.10   1  6.40   2  6.70   3  7.00   4  7.30   5  7.60   6  7.90   7  8.20
     8  8.50   9  8.80  10  9.10  11  9.40  12  9.70  13 10.00  14 10.20  15 10.40
}

set lowband {
     0 16.02   1 16.51   2 16.97   3 17.40   4 17.80   5 18.17   6 18.51   7 18.82
     8 19.10   9 19.35  10 19.57  11 19.76  12 19.92  13 20.05  14 20.15  15 20.22
}

# HELPERS

# Every code reads 20 dB except the ones given.
proc flat {args} {
    set table [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set table $code 20.0
    }
    return [dict merge $table $args]
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

proc faulty {table bad_code bad_value code} {
    if {$code == $bad_code} {
        return $bad_value
    }
    return [dict get $table $code]
}

proc broken {bad_code code} {
    if {$code == $bad_code} {
        error "probe lost contact"
    }
    return 11.5
}

# Reads the full band from one table and the low band from the other.
proc banded {full_table low_table setting code} {
    switch -- $setting {
        full {return [dict get $full_table $code]}
        low {return [dict get $low_table $code]}
    }
    error "no such setting '$setting'"
}

proc scratch {} {
    close [file tempfile path jaslna_trim]
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set keep_target $::jaslna::trim::target_db
set keep_low_target $::jaslna::trim::low_target_db

# PICK

test pick-rising {S21 rising with code} -setup {
    set ::jaslna::trim::target_db 11.9
} -body {
    ::jaslna::trim::pick $rising
} -cleanup {
    set ::jaslna::trim::target_db $keep_target
} -result 9

test pick-falling {S21 falling with code, dict held in descending order} -setup {
    set ::jaslna::trim::target_db 11.9
} -body {
    ::jaslna::trim::pick $falling
} -cleanup {
    set ::jaslna::trim::target_db $keep_target
} -result 6

test pick-both-orders-low-target {a lower target moves the pick the other way} -setup {
    set ::jaslna::trim::target_db 10.5
} -body {
    list [::jaslna::trim::pick $rising] [::jaslna::trim::pick $falling]
} -cleanup {
    set ::jaslna::trim::target_db $keep_target
} -result {5 10}

test pick-tie-nominal {a tie goes to the code nearer nominal} -setup {
    set ::jaslna::trim::target_db 11.5
} -body {
    ::jaslna::trim::pick [flat 2 11.25 6 11.75]
} -cleanup {
    set ::jaslna::trim::target_db $keep_target
} -result 6

test pick-tie-nominal-itself {a tie with the nominal code keeps it} -setup {
    set ::jaslna::trim::target_db 11.5
} -body {
    ::jaslna::trim::pick [flat 7 12.0 5 11.0]
} -cleanup {
    set ::jaslna::trim::target_db $keep_target
} -result 5

test pick-tie-lower {a tie at equal distance from nominal goes to the lower code} -setup {
    set ::jaslna::trim::target_db 11.5
} -body {
    ::jaslna::trim::pick [flat 6 11.75 4 11.25]
} -cleanup {
    set ::jaslna::trim::target_db $keep_target
} -result 4

# In binary, 9.81 is nearer 10.01 than 10.21 is, by about 1e-15 dB.
test pick-tie-decimal {a tie in decimal readings still counts as a tie} -setup {
    set ::jaslna::trim::target_db 10.01
} -body {
    ::jaslna::trim::pick [flat 7 10.21 10 9.81]
} -cleanup {
    set ::jaslna::trim::target_db $keep_target
} -result 7

test pick-missing-code {a table without code 4 is refused} -body {
    ::jaslna::trim::pick [dict remove $rising 4]
} -returnCodes error -errorCode {JASLNA TRIM TABLE} -result {code 4: missing from the table}

test pick-extra-code {a table with code 16 is refused} -body {
    ::jaslna::trim::pick [dict replace $rising 16 11.5]
} -returnCodes error -result {table holds '16', which is not a trim code}

test pick-bad-value {a garbled table entry is refused} -body {
    ::jaslna::trim::pick [dict replace $rising 11 12.x]
} -returnCodes error -result {code 11: measurement returned '12.x', not a number in dB}

# RUN

test run-known-table {result of a normal part} -body {
    set result [::jaslna::trim::run P1 [list dict get $rising] -target 11.9]
    list [lsort [dict keys $result]] \
        [dict get $result part] [dict get $result code] [dict get $result status] \
        [near [dict get $result s21_db] 12.03] \
        [near [dict get $result nominal_s21_db] 10.43] \
        [near [dict get $result error_db] 0.13] \
        [near [dict get $result nominal_error_db] -1.47]
} -result {{code error_db nominal_error_db nominal_s21_db part s21_db setting status} P1 9 trimmed 1 1 1 1}

test run-both-orders {rising and falling parts each pick their own code} -body {
    list \
        [dict get [::jaslna::trim::run P1 [list dict get $rising] -target 11.9] code] \
        [dict get [::jaslna::trim::run P2 [list dict get $falling] -target 11.9] code]
} -result {9 6}

test run-tie {run breaks a tie toward nominal} -body {
    dict get [::jaslna::trim::run P4 [list dict get [flat 2 11.5 7 11.5]] -target 11.5] code
} -result 7

test run-rejected {a part more than 1 dB off at every code} -setup {
    set path [scratch]
} -body {
    set result [::jaslna::trim::run P3 [list dict get $low] -target 11.5 -record $path]
    list [dict get $result status] [dict get $result code] \
        [near [dict get $result error_db] -1.1] [split [slurp $path] \n]
} -cleanup {
    file delete $path
} -result {rejected 15 1 {{P3 15 10.400 7.600 rejected} {}}}

test run-limit-high {exactly 1.0 dB high is trimmed} -body {
    dict get [::jaslna::trim::run P5 [list dict get [flat 12 12.5]] -target 11.5] status
} -result trimmed

test run-limit-low {exactly 1.0 dB low is trimmed} -body {
    dict get [::jaslna::trim::run P5 [list dict get [flat 3 10.5]] -target 11.5] status
} -result trimmed

# In binary, 8.3 - 7.3 comes out about 1e-15 above 1.0.
test run-limit-decimal {exactly 1.0 dB off in decimal readings is trimmed} -body {
    dict get [::jaslna::trim::run P5 [list dict get [flat 6 8.3]] -target 7.3] status
} -result trimmed

test run-over-limit-high {1.0001 dB high is rejected} -body {
    dict get [::jaslna::trim::run P6 [list dict get [flat 12 12.5001]] -target 11.5] status
} -result rejected

test run-over-limit-low {1.0001 dB low is rejected} -body {
    dict get [::jaslna::trim::run P6 [list dict get [flat 3 10.4999]] -target 11.5] status
} -result rejected

test run-default-target {without -target the package value is used} -setup {
    set ::jaslna::trim::target_db 11.9
} -body {
    dict get [::jaslna::trim::run P1 [list dict get $rising]] code
} -cleanup {
    set ::jaslna::trim::target_db $keep_target
} -result 9

# MEASUREMENT FAILURES

test run-throws {the measurement command throws} -body {
    ::jaslna::trim::run P7 [list broken 5] -target 11.5
} -returnCodes error -errorCode {JASLNA TRIM MEASURE} \
    -result {part P7 code 5: measurement failed: probe lost contact}

test run-empty {the measurement returns nothing} -body {
    ::jaslna::trim::run P7 [list faulty $rising 5 ""] -target 11.5
} -returnCodes error -result {part P7 code 5: measurement returned an empty result}

test run-garbled {the measurement returns a garbled number} -body {
    ::jaslna::trim::run P7 [list faulty $rising 5 12.x] -target 11.5
} -returnCodes error -result {part P7 code 5: measurement returned '12.x', not a number in dB}

test run-nan {the measurement returns NaN} -body {
    ::jaslna::trim::run P7 [list faulty $rising 5 nan] -target 11.5
} -returnCodes error -result {part P7 code 5: measurement returned 'nan', not a finite number in dB}

test run-inf {the measurement returns Inf} -body {
    ::jaslna::trim::run P7 [list faulty $rising 0 -Inf] -target 11.5
} -returnCodes error -result {part P7 code 0: measurement returned '-Inf', not a finite number in dB}

test run-overflow {the measurement overflows to Inf} -body {
    ::jaslna::trim::run P7 [list faulty $rising 15 1e999] -target 11.5
} -returnCodes error -result {part P7 code 15: measurement returned '1e999', not a finite number in dB}

test run-hex {the measurement returns a number that is not plain decimal} -body {
    ::jaslna::trim::run P7 [list faulty $rising 8 0x0C] -target 11.5
} -returnCodes error -result {part P7 code 8: measurement returned '0x0C', not a plain decimal number in dB}

test run-failure-not-recorded {a failed part leaves the record untouched} -setup {
    set path [scratch]
} -body {
    catch {::jaslna::trim::run P7 [list broken 15] -target 11.5 -record $path}
    file size $path
} -cleanup {
    file delete $path
} -result 0

# RECORD AND OPTIONS

test record-one-line {one part adds exactly one line} -setup {
    set path [scratch]
} -body {
    ::jaslna::trim::run P1 [list dict get $rising] -target 11.9 -record $path
    split [slurp $path] \n
} -cleanup {
    file delete $path
} -result {{P1 9 12.030 10.430 trimmed} {}}

test record-appends {a second part is appended below the first} -setup {
    set path [scratch]
} -body {
    ::jaslna::trim::run P1 [list dict get $rising] -target 11.9 -record $path
    ::jaslna::trim::run P2 [list dict get $falling] -target 11.9 -record $path
    split [slurp $path] \n
} -cleanup {
    file delete $path
} -result {{P1 9 12.030 10.430 trimmed} {P2 6 12.030 12.380 trimmed} {}}

test option-unknown {an unknown option is refused} -body {
    ::jaslna::trim::run P1 [list dict get $rising] -limit 2
} -returnCodes error -result {part P1: unknown option '-limit', expected -record, -setting or -target}

test option-target {a target that is not a number is refused} -body {
    ::jaslna::trim::run P1 [list dict get $rising] -target nan
} -returnCodes error -result {part P1: target 'nan' is not a finite number in dB}

test part-name {a part name with a space is refused} -body {
    ::jaslna::trim::run {P 1} [list dict get $rising]
} -returnCodes error -result {part 'P 1': name must be one word without whitespace}

# SETTINGS

test setting-default {without -setting the full band is trimmed} -body {
    dict get [::jaslna::trim::run P1 [list dict get $rising] -target 11.9] setting
} -result full

test setting-low-target {the low band is trimmed against its own target} -setup {
    set ::jaslna::trim::low_target_db 17.3
} -body {
    set result [::jaslna::trim::run P1 [list dict get $lowband] -setting low]
    list [dict get $result setting] [dict get $result code] [dict get $result status] \
        [near [dict get $result error_db] 0.1] \
        [near [dict get $result nominal_s21_db] 18.17]
} -cleanup {
    set ::jaslna::trim::low_target_db $keep_low_target
} -result {low 3 trimmed 1 1}

test setting-low-explicit-target {-target overrides the low band target} -body {
    dict get [::jaslna::trim::run P1 [list dict get $lowband] -setting low -target 19.0] code
} -result 8

test setting-low-record {a low band run records in the usual format} -setup {
    set ::jaslna::trim::low_target_db 17.3
    set path [scratch]
} -body {
    ::jaslna::trim::run P1 [list dict get $lowband] -setting low -record $path
    split [slurp $path] \n
} -cleanup {
    set ::jaslna::trim::low_target_db $keep_low_target
    file delete $path
} -result {{P1 3 17.400 18.170 trimmed} {}}

test setting-unknown {an unknown setting is refused} -body {
    ::jaslna::trim::run P1 [list dict get $rising] -setting mid
} -returnCodes error -errorCode {JASLNA TRIM USAGE} \
    -result {part P1: unknown setting 'mid', expected full or low}

test setting-frequencies {each setting has its own frequency} -body {
    list [::jaslna::trim::frequency full] [::jaslna::trim::frequency low] \
        [dict get $::jaslna::trim::frequencies low]
} -result {6.85e9 4e9 4e9}

test setting-frequency-unknown {the frequency of an unknown setting is refused} -body {
    ::jaslna::trim::frequency high
} -returnCodes error -errorCode {JASLNA TRIM USAGE} \
    -result {unknown setting 'high', expected full or low}

test setting-low-failure-named {a failed low band reading names the band} -body {
    ::jaslna::trim::run P7 [list faulty $lowband 4 ""] -setting low
} -returnCodes error -errorCode {JASLNA TRIM MEASURE} \
    -result {part P7 low band code 4: measurement returned an empty result}

# BOTH SETTINGS

# Swapped settings would pick code 0 for the full band and code 15 for the
# low band, and reject both.
test settings-own-codes {each setting picks its own code from its own table} -setup {
    set ::jaslna::trim::target_db 11.9
    set ::jaslna::trim::low_target_db 17.3
} -body {
    set result [::jaslna::trim::run_settings P1 [list banded $rising $lowband]]
    list [lsort [dict keys $result]] [dict get $result status] \
        [dict get $result full setting] [dict get $result full code] \
        [dict get $result full status] \
        [dict get $result low setting] [dict get $result low code] \
        [dict get $result low status]
} -cleanup {
    set ::jaslna::trim::target_db $keep_target
    set ::jaslna::trim::low_target_db $keep_low_target
} -result {{full low status} trimmed full 9 trimmed low 3 trimmed}

test settings-record {the record line holds the full band code and then the low band code} -setup {
    set ::jaslna::trim::target_db 11.9
    set ::jaslna::trim::low_target_db 17.3
    set path [scratch]
} -body {
    ::jaslna::trim::run_settings P1 [list banded $rising $lowband] -record $path
    ::jaslna::trim::run_settings P2 [list banded $falling $lowband] -record $path
    split [slurp $path] \n
} -cleanup {
    set ::jaslna::trim::target_db $keep_target
    set ::jaslna::trim::low_target_db $keep_low_target
    file delete $path
} -result {{P1 9 12.030 10.430 3 17.400 18.170 trimmed} {P2 6 12.030 12.380 3 17.400 18.170 trimmed} {}}

test settings-rejected-low {a part rejected in the low band only is rejected} -setup {
    set ::jaslna::trim::target_db 11.9
    set ::jaslna::trim::low_target_db 17.3
    set path [scratch]
} -body {
    set result [::jaslna::trim::run_settings P3 [list banded $rising $low] -record $path]
    list [dict get $result status] [dict get $result full status] \
        [dict get $result low status] [split [slurp $path] \n]
} -cleanup {
    set ::jaslna::trim::target_db $keep_target
    set ::jaslna::trim::low_target_db $keep_low_target
    file delete $path
} -result {rejected trimmed rejected {{P3 9 12.030 10.430 15 10.400 7.600 rejected} {}}}

test settings-rejected-full {a part rejected in the full band only is rejected} -setup {
    set ::jaslna::trim::target_db 11.5
    set ::jaslna::trim::low_target_db 17.3
} -body {
    set result [::jaslna::trim::run_settings P3 [list banded $low $lowband]]
    list [dict get $result status] [dict get $result full status] \
        [dict get $result low status]
} -cleanup {
    set ::jaslna::trim::target_db $keep_target
    set ::jaslna::trim::low_target_db $keep_low_target
} -result {rejected rejected trimmed}

test settings-low-throws {a failed low band measurement fails the part and records nothing} -setup {
    set path [scratch]
} -body {
    set code [catch {
        ::jaslna::trim::run_settings P7 [list banded $rising [dict remove $lowband 7]] -record $path
    } message options]
    list $code [dict get $options -errorcode] $message [file size $path]
} -cleanup {
    file delete $path
} -result {1 {JASLNA TRIM MEASURE} {part P7 low band code 7: measurement failed: key "7" not known in dictionary} 0}

test settings-low-garbled {a garbled low band reading fails the part} -setup {
    set path [scratch]
} -body {
    set code [catch {
        ::jaslna::trim::run_settings P8 [list banded $rising [dict replace $lowband 5 17.x]] -record $path
    } message options]
    list $code [dict get $options -errorcode] $message [file size $path]
} -cleanup {
    file delete $path
} -result {1 {JASLNA TRIM MEASURE} {part P8 low band code 5: measurement returned '17.x', not a number in dB} 0}

test settings-full-garbled {a garbled full band reading fails the part} -body {
    ::jaslna::trim::run_settings P8 [list banded [dict replace $rising 12 nan] $lowband]
} -returnCodes error -errorCode {JASLNA TRIM MEASURE} \
    -result {part P8 full band code 12: measurement returned 'nan', not a finite number in dB}

test settings-option-unknown {run_settings refuses an unknown option} -body {
    ::jaslna::trim::run_settings P1 [list banded $rising $lowband] -target 11.9
} -returnCodes error -errorCode {JASLNA TRIM USAGE} \
    -result {part P1: unknown option '-target', expected -record}

test settings-part-name {run_settings refuses a part name with a space} -body {
    ::jaslna::trim::run_settings {P 1} [list banded $rising $lowband]
} -returnCodes error -result {part 'P 1': name must be one word without whitespace}

cleanupTests
