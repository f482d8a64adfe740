source [file join [file dirname [info script]] benchlib.tcl]

# FULL BAND
if {![::jaslna::bench::lowband]} {
    set result [::jaslna::bench::trim]
    ::jaslna::bench::report s21_error_db [dict get $result error_db]
    ::jaslna::bench::report s21_untrimmed_error_db [dict get $result nominal_error_db]
    ::jaslna::bench::report code [dict get $result code]
    ::jaslna::bench::report s21_db [dict get $result s21_db]
    ::jaslna::bench::report rejected [expr {[dict get $result status] eq "rejected"}]
    exit 0
}

# LOW BAND
# The tester trims both settings and records both codes. The one-code error is the low band's
# S21 at the full band's code, less the low band's target, which a single code would leave.
set tables [::jaslna::bench::trim_tables {full low} s11]
set record [file join [::jaslna::bench::env SIGNOFF_DIR] trim_record.txt]
set result [::jaslna::trim::run_settings [::jaslna::bench::part] \
    [list ::jaslna::bench::lookup $tables] -record $record]
set low [dict get $result low]
set full_code [dict get $result full code]
set one_code [expr {[dict get $tables low $full_code] - $::jaslna::trim::low_target_db}]

::jaslna::bench::report s21_error_db [dict get $low error_db]
::jaslna::bench::report s21_untrimmed_error_db [dict get $low nominal_error_db]
::jaslna::bench::report code [dict get $low code]
::jaslna::bench::report s21_db [dict get $low s21_db]
::jaslna::bench::report rejected [expr {[dict get $low status] eq "rejected"}]
::jaslna::bench::report full_code $full_code
::jaslna::bench::report one_code_error_db $one_code
::jaslna::bench::report s11_3100_db [dict get $s11 [dict get $low code]]
