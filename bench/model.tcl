source [file join [file dirname [info script]] benchlib.tcl]

namespace eval ::jaslna::model {
    variable root $::jaslna::bench::root
    variable folder [::jaslna::bench::env SIGNOFF_DIR]
    variable nominal_code $::jaslna::trim::nominal_code
    variable band "lin 31 3.1g 10.6g"           ;# 0.25 GHz rows, 6.85 GHz among them
    variable rail_load 150                      ;# ohm, the awake amplifier's 12 mA at 1.8 V
    variable python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
}

# TOP-LEVEL LINES
# Inductors and wire loads are taken from the macro's own top level, so that every block run
# sees exactly the parts that the whole macro has around it.
proc ::jaslna::model::top {args} {
    variable root
    set lines {}
    set text [::jaslna::bench::read_file [file join $root spice jaslna.spice]]
    foreach name $args {
        set found [regexp -line -inline "^$name\\s.*" $text]
        if {[llength $found] != 1} {
            error "spice/jaslna.spice has no single line for $name"
        }
        set line [string trim [lindex [split [lindex $found 0] ";"] 0]]
        lappend lines [regsub -all {\yvss\y} $line 0]
    }
    return [join $lines \n]
}

proc ::jaslna::model::path {name} {
    variable folder
    return [file join $folder $name]
}

proc ::jaslna::model::figure {text name} {
    return [dict get [::jaslna::bench::figures $text [list $name]] $name]
}

# FIXTURES
# Awake control levels and the DAC's currents as sinks, for the blocks that sit on the bias lines.
proc ::jaslna::model::bias_fixture {} {
    return [join [list \
        "von on_late 0 {vdd}" \
        "vclamp_q1 clamp_q1 0 0" \
        "vclamp_cascode clamp_cascode 0 0" \
        "idac pdac 0 dc {i_dac}" \
        "ifix pfix 0 dc {i_fix}" \
        "xbias vcc 0 pdac pfix vbias vb2 vb3 on_late clamp_cascode jaslna_bias" \
        [top cw_pdac cw_pfix cw_vbias cw_vb2 cw_vb3]] \n]
}

# vcc_rf through the header's on-resistance, with the decoupling and any other block's current.
proc ::jaslna::model::rail_fixture {} {
    return [join [list \
        "vcc vcc 0 {vdd}" \
        "rheader vcc vcc_rf {r_header}" \
        "iother vcc_rf 0 dc {i_other}" \
        "xdecap vcc_rf 0 jaslna_decap"] \n]
}

proc ::jaslna::model::gain_fixture {} {
    return [join [list \
        [rail_fixture] \
        [bias_fixture] \
        "xgain gin col 0 vbias vb2 clamp_q1 clamp_cascode jaslna_gain" \
        "xload col tap 0 jaslna_load" \
        [top xlp cw_col cw_tap]] \n]
}

# Control lines that set one sweep point's parameters.
proc ::jaslna::model::alter {sweep} {
    return [join [lmap {key value} $sweep {string cat "\nalterparam " $key = $value}] ""]
}

# Two AC runs with a 1 A current into one port and then the other give the Z-parameters.
# Ports without a DC path of their own get 1 Tohm to ground.
proc ::jaslna::model::zparameters {name title fixture port1 port2 params {sweeps {{}}}} {
    variable band
    set body [join [list $fixture \
        "rdc1 $port1 0 1t" \
        "rdc2 $port2 0 1t" \
        "idrive1 0 $port1 dc 0 ac {drive1}" \
        "idrive2 0 $port2 dc 0 ac {drive2}" \
        ".param drive1=1 drive2=0 $params" \
        ".control" \
        "set num_threads=1"] \n]
    set files {}
    set index 0
    foreach sweep $sweeps {
        set pair {}
        foreach drive {1 2} {
            set file [path ${name}_${index}_$drive.txt]
            append body [alter $sweep]
            append body "\nalterparam drive1=[expr {$drive == 1}]\nalterparam drive2=[expr {$drive == 2}]"
            append body "\nreset\nac $band\nwrdata $file v($port1) v($port2)"
            lappend pair $file
        }
        lappend files $pair
        incr index
    }
    append body "\n.endc"
    ::jaslna::bench::simulate $name $title $body 0
    return $files
}

# Pins, sleep logic, supply block, DAC and mirror, with the DAC's outputs on the given nodes.
# The rail is loaded as the awake amplifier loads it.
proc ::jaslna::model::supply_fixture {dac_out dac_fix} {
    variable rail_load
    return [join [list \
        "xsleep vcc 0 vcc_rf iref pd trim3 trim2 trim1 trim0 t3 t2 t1 t0 nref clamp_q1 clamp_base clamp_cascode on_late wake jaslna_sleep" \
        "xsupply vcc 0 vcc_rf wake nref clamp_base jaslna_supply" \
        "xdecap vcc_rf 0 jaslna_decap" \
        "rrail vcc_rf 0 $rail_load" \
        "xdac nref $dac_out $dac_fix t3 t2 t1 t0 0 jaslna_dac" \
        "xbias vcc 0 pdac pfix vbias vb2 vb3 on_late clamp_cascode jaslna_bias" \
        [top cw_pdac cw_pfix cw_nref cw_vbias cw_vb2 cw_vb3]] \n]
}

# BIAS CURRENT AT EVERY CODE
# The DAC's outputs are taken through probes into the mirror.
proc ::jaslna::model::bias_codes {} {
    variable rail_load
    variable nominal_code
    set body [join [list \
        [::jaslna::bench::pd_low] \
        [supply_fixture dac_out dac_fix] \
        "vprobe_dac pdac dac_out 0" \
        "vprobe_fix pfix dac_fix 0" \
        ".param code=$nominal_code" \
        ".control" \
        "set num_threads=1"] \n]
    set names {}
    for {set code 0} {$code < 16} {incr code} {
        append body "\nalterparam code=$code\nreset\nop"
        append body "\nlet i_dac_$code = i(vprobe_dac)\nprint i_dac_$code"
        lappend names i_dac_$code
        if {$code == $nominal_code} {
            append body "\nlet i_fix = i(vprobe_fix)\nlet v_rail = v(vcc_rf)\nprint i_fix v_rail"
        }
    }
    append body "\n.endc"
    set text [::jaslna::bench::simulate bias_codes "jaslna bias current at every code" $body]
    set values [::jaslna::bench::figures $text [concat $names i_fix v_rail]]
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        lappend currents [dict get $values i_dac_$code]
    }
    set vdd [::jaslna::bench::env SIGNOFF_VDD]
    set rail [dict get $values v_rail]
    set r_header [expr {($vdd - $rail) / ($rail / $rail_load)}]
    return [dict create currents $currents i_fix [dict get $values i_fix] r_header $r_header]
}

# SUPPLY AND BIAS WAKE-UP
# pd falls at 100 ns. Q1 starts once its base clamp lets go, which waits for the rail.
proc ::jaslna::model::supply_wake {} {
    variable rail_load
    variable nominal_code
    set body [join [list \
        "vpd pdsrc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)" \
        "rpd pdsrc pd 1k" \
        [supply_fixture pdac pfix] \
        ".param code=$nominal_code" \
        ".control" \
        "set num_threads=1" \
        "save vcc#branch vcc_rf clamp_q1" \
        "tran 0.5n 600n" \
        "meas tran t_release when v(clamp_q1)=[expr {[::jaslna::bench::env SIGNOFF_VDD] / 2}] fall=1" \
        "let rail_ns = (t_release - 100n) * 1e9" \
        "let ivcc = -vcc#branch" \
        "meas tran ivcc_sleep avg ivcc from=50n to=100n" \
        "meas tran ivcc_awake avg ivcc from=500n to=600n" \
        "meas tran v_rail avg v(vcc_rf) from=500n to=600n" \
        "let sleep_current = ivcc_sleep" \
        "let bias_current = ivcc_awake - v_rail / $rail_load" \
        "print rail_ns sleep_current bias_current" \
        ".endc"] \n]
    set text [::jaslna::bench::simulate supply_wake "jaslna supply and bias wake-up" $body]
    return [::jaslna::bench::figures $text {rail_ns sleep_current bias_current}]
}

# GAIN STAGE WAKE-UP
# Bias and rail up, Q1's base clamp let go at 10 ns, as it is once the rail has come up.
proc ::jaslna::model::gain_wake {params} {
    set fixture [regsub {vclamp_q1 clamp_q1 0 0} [gain_fixture] "vclamp_q1 clamp_q1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)"]
    set body [join [list \
        $fixture \
        "rdc gin 0 1t" \
        ".param $params" \
        ".control" \
        "set num_threads=1" \
        "save l.xlp.lcoil#branch" \
        "tran 0.5n 800n" \
        "let iq1 = -l.xlp.lcoil#branch" \
        "meas tran iq1_settled avg iq1 from=700n to=800n" \
        "let iq1_error = abs(iq1 / iq1_settled - 1)" \
        "meas tran t_settled when iq1_error=0.02 fall=last" \
        "let settle_ns = (t_settled - 10n) * 1e9" \
        "print settle_ns" \
        ".endc"] \n]
    set text [::jaslna::bench::simulate gain_wake "jaslna gain stage wake-up from its base clamp" $body 0]
    return [figure $text settle_ns]
}

# SUPPLY CURRENT OF A BLOCK ON THE RAIL
# What flows through the header less the other block's current, at each sweep point.
proc ::jaslna::model::rail_current {name fixture params {sweeps {{}}}} {
    set body [join [list $fixture ".param $params" ".control" "set num_threads=1"] \n]
    set names {}
    set index 0
    foreach sweep $sweeps {
        append body [alter $sweep]
        append body "\nreset\nop\nlet v_rail_$index = v(vcc_rf)\nprint v_rail_$index"
        lappend names v_rail_$index
        incr index
    }
    append body "\n.endc"
    set text [::jaslna::bench::simulate $name "jaslna supply current of a block" $body 0]
    set values [::jaslna::bench::figures $text $names]
    set vdd [::jaslna::bench::env SIGNOFF_VDD]
    set setting [dict create {*}[string map {= " "} $params]]
    return [lmap name $names {
        expr {($vdd - [dict get $values $name]) / [dict get $setting r_header] - [dict get $setting i_other]}
    }]
}

# SIGNAL PATH
# Input network, gain stage, load and buffer with a real 50 ohm source and a noiseless load,
# for the noise and the two-tone runs.
proc ::jaslna::model::signal_path {source} {
    return [join [list \
        [gain_fixture] \
        $source \
        [top xlin cw_gin] \
        "xbuf col rfout vcc_rf 0 vb3 jaslna_buffer" \
        [top cw_rfout] \
        "rload rfout 0 50 noisy=0" \
        "cload rfout 0 150f"] \n]
}

proc ::jaslna::model::noise {params sweeps} {
    variable band
    set body [join [list \
        [signal_path "vsrc src 0 dc 0 ac 1\nrsrc src rfin 50"] \
        ".param $params" ".control" "set num_threads=1"] \n]
    set files {}
    set index 0
    foreach sweep $sweeps {
        set file [path noise_$index.txt]
        append body [alter $sweep]
        append body "\nreset\nnoise v(rfout) vsrc $band\nsetplot noise[expr {2 * $index + 1}]\nwrdata $file inoise_spectrum"
        lappend files $file
        incr index
    }
    append body "\n.endc"
    ::jaslna::bench::simulate noise "jaslna signal path noise" $body 0
    return $files
}

# TWO TONES at 6.85 and 6.90 GHz, -30 dBm each, over 10 to 30 ns: whole periods of both
# tones and of the third-order products at 6.80 and 6.95 GHz.
proc ::jaslna::model::two_tone {params} {
    set source "vtone1 src mid dc 0 sin(0 {tone} 6.85g 0)\nvtone2 mid 0 dc 0 sin(0 {tone} 6.90g 0)\nrsrc src rfin 50"
    set body [join [list [signal_path $source] \
        ".param $params pin_dbm=-30 tone='sqrt(8*50*1e-3*10**(pin_dbm/10))'" \
        ".control" \
        "set num_threads=1" \
        "save rfout" \
        "tran 1p 30n 0 2p"] \n]
    foreach {name ghz} {f1 6.85 f2 6.90 low 6.80 high 6.95} {
        append body \n[::jaslna::bench::tone $name v(rfout) $ghz 10n 30n]
    }
    append body "\nlet fundamental = (f1_amp + f2_amp) / 2"
    append body "\nlet im3 = low_amp\nif high_amp > low_amp\n  let im3 = high_amp\nend"
    append body "\nlet iip3_dbm = -30 - db(im3 / fundamental) / 2"
    append body "\nprint iip3_dbm\n.endc"
    set text [::jaslna::bench::simulate two_tone "jaslna signal path two-tone" $body 0]
    return [figure $text iip3_dbm]
}

# MODEL PARAMETERS FROM THE BLOCK RUNS
set temp [::jaslna::bench::env SIGNOFF_TEMP]
set corner [::jaslna::bench::env SIGNOFF_CORNER]
set nominal $::jaslna::model::nominal_code

set bias [::jaslna::model::bias_codes]
set currents [dict get $bias currents]
set i_nominal [lindex $currents $nominal]
set step_min [::jaslna::bench::smallest_step $currents]
set table [::jaslna::model::path bias_currents.txt]
set lines {}
for {set code 0} {$code < 16} {incr code} {lappend lines "$code [lindex $currents $code]"}
::jaslna::bench::write_file $table "[join $lines \n]\n"

# The code law is fitted through the lowest, nominal and highest codes' currents.
set law_codes [list 0 $nominal 15]
set sweeps [lmap code $law_codes {list i_dac [lindex $currents $code]}]
set params "i_dac=$i_nominal i_fix=[dict get $bias i_fix] r_header=[dict get $bias r_header]"

set gain_z [::jaslna::model::zparameters gain_z "jaslna gain stage Z-parameters" \
    [::jaslna::model::gain_fixture] gin col "$params i_other=0" $sweeps]
set gain_currents [::jaslna::model::rail_current gain_current \
    "[::jaslna::model::gain_fixture]\nrdc gin 0 1t" "$params i_other=0" $sweeps]
set i_gain [lindex $gain_currents 1]

# The buffer carries the gain stage's nominal current through the header beside its own.
set buffer_fixture [join [list [::jaslna::model::rail_fixture] [::jaslna::model::bias_fixture] \
    "xbuf col rfout vcc_rf 0 vb3 jaslna_buffer" [::jaslna::model::top cw_rfout]] \n]
set buffer_z [lindex [::jaslna::model::zparameters buffer_z "jaslna buffer Z-parameters" \
    $buffer_fixture col rfout "$params i_other=$i_gain"] 0]
set i_buffer [lindex [::jaslna::model::rail_current buffer_current \
    "$buffer_fixture\nrdc_col col 0 1t\nrdc_out rfout 0 1t" "$params i_other=$i_gain"] 0]
set input_z [lindex [::jaslna::model::zparameters input_z "jaslna input network Z-parameters" \
    [::jaslna::model::top xlin cw_gin] rfin gin ""] 0]

set noise_files [::jaslna::model::noise "$params i_other=0" $sweeps]
set iip3 [::jaslna::model::two_tone "$params i_other=0"]
set wake [::jaslna::model::supply_wake]
set settle_ns [::jaslna::model::gain_wake "$params i_other=0"]
set supply_current [expr {[dict get $wake bias_current] + $i_gain + $i_buffer}]

set parameter_file [::jaslna::model::path jaslna_params.txt]
set command [list $::jaslna::model::python -m measure.model --corner $corner --temp $temp \
    --nominal-code $nominal --currents $table \
    --input-network {*}$input_z --buffer {*}$buffer_z \
    --iip3-dbm=$iip3 --supply-current-a=$supply_current \
    --sleep-current-a=[dict get $wake sleep_current] \
    --rail-ns=[dict get $wake rail_ns] --settle-ns=$settle_ns --out $parameter_file]
foreach code $law_codes pair $gain_z noise_file $noise_files {
    set amps [lindex $currents $code]
    lappend command --gain $amps {*}$pair --noise $amps $noise_file
}
cd $::jaslna::model::root
exec {*}$command

# TRANSISTORS: the whole macro, drawn leaves extracted, at the code that the trim picks
set result [::jaslna::bench::trim]
set code [dict get $result code]
set s21_transistors [dict get $result s21_db]

# MODEL: the Icarus probe wakes the model at that code and measures a small 6.85 GHz tone
set probe [::jaslna::model::path jaslna_probe.vvp]
exec iverilog -g2012 -o $probe model/jaslna.sv model/jaslna_probe.sv
set text [exec vvp -n $probe +params=$parameter_file +code=$code +carrier=$::jaslna::bench::f_trim]
set model [::jaslna::bench::figures $text {s21_model_db s11_model_db nf_model_db iip3_model_dbm p1db_model_dbm wake_model_ns sleep_model_ua}]

# FIGURES
dict for {name value} $model {
    ::jaslna::bench::report $name $value
}
::jaslna::bench::report s21_transistors_db $s21_transistors
::jaslna::bench::report s21_abs_error_db [expr {abs([dict get $model s21_model_db] - $s21_transistors)}]
::jaslna::bench::report bias_step_min_lsb $step_min
::jaslna::bench::report code $code
