package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file normalize [info script]]]] benchlib.tcl]

# CROSSING

test crossing-known "compression rising 0.25 dB a dB crosses 1 dB at -20 dBm" -body {
    set levels {-24 -23 -22 -21 -20 -19}
    set values [lmap level $levels {expr {0.25 * ($level + 24)}}]
    format %.6f [::jaslna::bench::crossing $levels $values 1]
} -result -20.000000

test crossing-between "interpolates between the two levels around the threshold" -body {
    format %.6f [::jaslna::bench::crossing {-24 -22 -21 -20 -19} {0.34 0.58 0.76 1.01 1.36} 1]
} -result -20.040000

test crossing-threshold "a threshold twice as high crosses elsewhere" -body {
    format %.6f [::jaslna::bench::crossing {-24 -23 -22 -21 -20 -19 -18 -17 -16} {0 0.25 0.5 0.75 1 1.25 1.5 1.75 2} 2]
} -result -16.000000

test crossing-first-above "a sweep that starts above the threshold fails" -body {
    ::jaslna::bench::crossing {-20 -19 -18} {1.2 1.5 2.0} 1
} -returnCodes error -match glob -result "*already reaches 1"

test crossing-never "a sweep that never reaches the threshold fails" -body {
    ::jaslna::bench::crossing {-24 -22 -20} {0.2 0.4 0.9} 1
} -returnCodes error -match glob -result "*no level up to -20 reaches 1"

test crossing-descending "levels out of order fail" -body {
    ::jaslna::bench::crossing {-20 -22 -24} {0.2 0.6 1.2} 1
} -returnCodes error -match glob -result "*must ascend*"

test crossing-garbled "a value that is not a number fails" -body {
    ::jaslna::bench::crossing {-24 -22 -20} {0.2 nan 1.2} 1
} -returnCodes error -match glob -result "*not a finite number"

test crossing-lengths "levels and values of different lengths fail" -body {
    ::jaslna::bench::crossing {-24 -22 -20} {0.2 1.2} 1
} -returnCodes error -match glob -result "crossing: 3 levels against 2 values"

# TONE

# Runs the correlation on a 0.3 V sine at 6.85 GHz and a 0.1 V sine at 6.90 GHz over 20 ns,
# whole periods of both, and returns the amplitude found for each frequency asked.
proc tone_amplitudes {args} {
    set deck [makeFile "" tone.sp]
    set lines [list "tone correlation" \
        "va a mid dc 0 sin(0 0.3 6.85g 0)" "vb mid 0 dc 0 sin(0 0.1 6.90g 0)" "ra a 0 1k" \
        ".control" "set num_threads=1" "tran 1p 30n 0 2p"]
    foreach ghz $args {
        set name tone[string map {. _} $ghz]
        lappend lines [::jaslna::bench::tone $name v(a) $ghz 10n 30n] "let ${name}_v = 2 * ${name}_amp / 20n" "print ${name}_v"
    }
    lappend lines ".endc" ".end"
    ::jaslna::bench::write_file $deck [join $lines \n]
    set text [exec ngspice -b $deck 2> /dev/null]
    set names [lmap ghz $args {string cat tone[string map {. _} $ghz] _v}]
    set values [::jaslna::bench::figures $text $names]
    return [lmap name $names {format %.3f [dict get $values $name]}]
}

test tone-known "each tone's amplitude is found and the other tone is rejected" -body {
    tone_amplitudes 6.85 6.90 6.95
} -result {0.300 0.100 0.000}

# SMALLEST STEP

test step-even "an even law gives steps of one LSB" -body {
    format %.6f [::jaslna::bench::smallest_step {75 100 125 150 175}]
} -result 1.000000

test step-first "a short first step is found" -body {
    format %.6f [::jaslna::bench::smallest_step {0 1 4 6 8}]
} -result 0.500000

test step-last "a short last step is found" -body {
    format %.6f [::jaslna::bench::smallest_step {0 2 4 7 8}]
} -result 0.500000

test step-falling "a step down is negative" -body {
    format %.6f [::jaslna::bench::smallest_step {0 3 2 5 8}]
} -result -0.500000

test step-reversed "values that fall from first to last fail" -body {
    ::jaslna::bench::smallest_step {8 6 4 2 0}
} -returnCodes error -match glob -result "*do not rise*"

test step-one "a single value fails" -body {
    ::jaslna::bench::smallest_step {1e-4}
} -returnCodes error -match glob -result "*two values or more"

test step-garbled "a value that is not a number fails" -body {
    ::jaslna::bench::smallest_step {1e-4 x 3e-4}
} -returnCodes error -match glob -result "*'x' is not a finite number"

# BENCH PARAMETERS

# Runs defaults with the given SIGNOFF_ variables set and the others unset.
proc defaults_with {values} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $values
    try {
        return [::jaslna::bench::defaults]
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
}

test defaults-unset "a bench run alone gets every default" -body {
    defaults_with {}
} -result {{.param lowband=0} {.param iref_scale=1} {.param pad_spread=1} {.param lin_spread=1} {.param lin_q=10} {.param lin_end_cap=0}}

test defaults-supplied "a parameter that signoff supplies gets no default" -body {
    defaults_with {SIGNOFF_IREF_SCALE 0.9}
} -result {{.param lowband=0} {.param pad_spread=1} {.param lin_spread=1} {.param lin_q=10} {.param lin_end_cap=0}}

test defaults-all "with every parameter supplied no default is left" -body {
    defaults_with {SIGNOFF_LOWBAND 1 SIGNOFF_IREF_SCALE 1.1 SIGNOFF_PAD_SPREAD 1.15 SIGNOFF_LIN_SPREAD 0.9 SIGNOFF_LIN_Q 5 SIGNOFF_LIN_END_CAP 30f}
} -result {}

test defaults-empty "an empty variable counts as unset" -body {
    defaults_with {SIGNOFF_LOWBAND ""}
} -result {{.param lowband=0} {.param iref_scale=1} {.param pad_spread=1} {.param lin_spread=1} {.param lin_q=10} {.param lin_end_cap=0}}

# FILES WRITTEN BY NGSPICE

# Runs a script with SIGNOFF_DIR set to a run folder under a path with capitals.
proc in_run_folder {script} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] Home User run]
    try {
        return [uplevel 1 $script]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
}

test write-touchstone "wrs2p is given the file's name alone" -body {
    in_run_folder {::jaslna::bench::write_touchstone [file join $::env(SIGNOFF_DIR) jaslna.s2p]}
} -result "wrs2p jaslna.s2p"

test write-data "wrdata is given the file's name alone" -body {
    in_run_folder {::jaslna::bench::write_data [file join $::env(SIGNOFF_DIR) inoise.txt] inoise_spectrum}
} -result "wrdata inoise.txt inoise_spectrum"

test write-outside "a file outside the run folder is refused" -body {
    in_run_folder {::jaslna::bench::write_data [file join [temporaryDirectory] inoise.txt] inoise_spectrum}
} -returnCodes error -match glob -result "*is not in the run folder*"

test write-capitals "a Touchstone name with capitals is refused" -body {
    in_run_folder {::jaslna::bench::write_touchstone [file join $::env(SIGNOFF_DIR) Jaslna.s2p]}
} -returnCodes error -match glob -result "Jaslna.s2p has capitals*"

cleanupTests
