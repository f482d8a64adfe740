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
} -result {{code error_db nominal_error_db nominal_s21_db part s21_db status} P1 9 trimmed 1 1 1 1}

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
} -returnCodes error -result {part P1: unknown option '-limit', expected -record or -target}

test option-target {a target that is not a number is refused} -body {
    ::jaslna::trim::run P1 [list dict get $rising] -target nan
} -returnCodes error -result {part P1: target 'nan' is not a finite number in dB}

test part-name {a part name with a space is refused} -body {
    ::jaslna::trim::run {P 1} [list dict get $rising]
} -returnCodes error -result {part 'P 1': name must be one word without whitespace}

cleanupTests
