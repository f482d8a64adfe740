source [file join [file dirname [info script]] benchlib.tcl]

# Magic extracts no inductance, so the shift that an emitter return of 50 pH would cost is found
# by joining Q1's emitters to vss through emitter_l in a copy of the cells that signoff gives.
# In the flat extracted core Q1's nine instances run from xgain_q1c to xgain_base; on the
# schematic they are the gain stage's own, from q1c to base.
proc ::jaslna::bench::emitter_return {cells} {
    set flat [regexp -nocase -line {^x\S+ xgain_q1c xgain_base vss vss npn13g2} $cells]
    set target [expr {$flat ? "jaslna_core" : "jaslna_gain"}]
    set prefix [expr {$flat ? "xgain_" : ""}]
    set pattern "^(x\\S+ ${prefix}q1c ${prefix}base) vss (vss npn13g2.*)\$"
    set edited {}
    set inside 0
    set blocks 0
    foreach line [split $cells \n] {
        if {[regexp -nocase "^\\.subckt\\s+$target\\y" $line]} {
            set inside 1
            set count 0
        } elseif {$inside && [regexp -nocase $pattern $line -> head tail]} {
            set line "$head ${prefix}q1e $tail"
            incr count
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            if {$count != 9} {
                error "expected nine Q1 instances in $target, found $count"
            }
            lappend edited "lemitter ${prefix}q1e vss {emitter_l}"
            set inside 0
            incr blocks
        }
        lappend edited $line
    }
    if {!$blocks} {
        error "no $target in the cells"
    }
    return [join $edited \n]
}

set folder [::jaslna::bench::env SIGNOFF_DIR]
set copy [file join $folder cells_emitter.spice]
::jaslna::bench::write_file $copy \
    [::jaslna::bench::emitter_return [::jaslna::bench::read_file [::jaslna::bench::env SIGNOFF_NETLIST]]]

set code $::jaslna::trim::nominal_code
set band [expr {[::jaslna::bench::lowband] ? "lin 18 3.1g 4.8g" : "lin 31 3.1g 10.6g"}]
set circuit [string map [list [::jaslna::bench::env SIGNOFF_NETLIST] $copy] [::jaslna::bench::netlist]]
set lines [list [::jaslna::bench::rf_drive] ".param code=$code emitter_l=0" ".control" "set num_threads=1"]
foreach {label inductance} {bare 0 return 50p} {
    lappend lines "alterparam emitter_l=$inductance" "reset" "ac $band" \
        "let s21 = db(2 * v(rfout) / v(src))" \
        "let s11 = db(2 * v(rfin) / v(src) - 1)" \
        "meas ac s21_min_$label min s21" \
        "meas ac s11_max_$label max s11"
}
lappend lines ".endc"
set text [::jaslna::bench::simulate emitter "jaslna with 50 pH in the return of Q1's emitters" \
    [join $lines \n] 1 $circuit]
set figures [::jaslna::bench::figures $text \
    {s21_min_bare s11_max_bare s21_min_return s11_max_return}]
::jaslna::bench::report s21_shift_db [expr {[dict get $figures s21_min_return] - [dict get $figures s21_min_bare]}]
::jaslna::bench::report s11_shift_db [expr {[dict get $figures s11_max_return] - [dict get $figures s11_max_bare]}]
::jaslna::bench::report s21_min_db [dict get $figures s21_min_return]
::jaslna::bench::report s11_max_db [dict get $figures s11_max_return]
