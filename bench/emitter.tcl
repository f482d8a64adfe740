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

# Frequency that a min or max measure gives after at=
proc ::jaslna::bench::extreme_frequency {text name} {
    if {![regexp -nocase -line "^\\s*$name\\s*=\\s*\\S+\\s+at=\\s*(\\S+)" $text -> frequency]} {
        error "no frequency for $name in the ngspice log"
    }
    return $frequency
}

set folder [::jaslna::bench::env SIGNOFF_DIR]
set copy [file join $folder cells_emitter.spice]
::jaslna::bench::write_file $copy \
    [::jaslna::bench::emitter_return [::jaslna::bench::read_file [::jaslna::bench::env SIGNOFF_NETLIST]]]

# The rows take their shifts at the band's top edge, because the least S21 and the greatest S11
# fall at different frequencies with 50 pH and without. The edge is the sweep's last point, so
# each find reads a simulated point and does not interpolate.
set code $::jaslna::trim::nominal_code
if {[::jaslna::bench::lowband]} {
    set band "lin 18 3.1g 4.8g"
    set edge 4.8e9
} else {
    set band "lin 31 3.1g 10.6g"
    set edge 10.6e9
}
set circuit [string map [list [::jaslna::bench::env SIGNOFF_NETLIST] $copy] [::jaslna::bench::netlist]]
set lines [list [::jaslna::bench::rf_drive] ".param code=$code emitter_l=0" ".control" "set num_threads=1"]
foreach {label inductance} {bare 0 return 50p} {
    lappend lines "alterparam emitter_l=$inductance" "reset" "ac $band" \
        "let s21 = db(2 * v(rfout) / v(src))" \
        "let s11 = db(2 * v(rfin) / v(src) - 1)" \
        "meas ac s21_min_$label min s21" \
        "meas ac s11_max_$label max s11" \
        "meas ac s21_edge_$label find s21 at=$edge" \
        "meas ac s11_edge_$label find s11 at=$edge"
}
lappend lines ".endc"
set text [::jaslna::bench::simulate emitter "jaslna with 50 pH in the return of Q1's emitters" \
    [join $lines \n] 1 $circuit]
set names {}
foreach label {bare return} {
    lappend names s21_min_$label s11_max_$label s21_edge_$label s11_edge_$label
}
set figures [::jaslna::bench::figures $text $names]

# SHIFTS
foreach quantity {s21_edge s11_edge s21_min s11_max} {
    ::jaslna::bench::report ${quantity}_shift_db \
        [expr {[dict get $figures ${quantity}_return] - [dict get $figures ${quantity}_bare]}]
}

# EXTREMES AND THEIR FREQUENCIES
::jaslna::bench::report s21_min_db [dict get $figures s21_min_return]
::jaslna::bench::report s11_max_db [dict get $figures s11_max_return]
foreach quantity {s21_min s11_max} {
    foreach label {bare return} {
        ::jaslna::bench::report ${quantity}_${label}_ghz \
            [expr {[::jaslna::bench::extreme_frequency $text ${quantity}_$label] / 1e9}]
    }
}
