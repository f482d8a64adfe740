source [file join [file dirname [info script]] benchlib.tcl]

set result [::jaslna::bench::trim]
::jaslna::bench::report s21_error_db [dict get $result error_db]
::jaslna::bench::report s21_untrimmed_error_db [dict get $result nominal_error_db]
::jaslna::bench::report code [dict get $result code]
::jaslna::bench::report s21_db [dict get $result s21_db]
::jaslna::bench::report rejected [expr {[dict get $result status] eq "rejected"}]
