source [file join [file dirname [info script]] benchlib.tcl]

namespace eval ::jaslna::model {
    variable root $::jaslna::bench::root
    variable folder [::jaslna::bench::env SIGNOFF_DIR]
    variable nominal_code $::jaslna::trim::nominal_code
    variable settings {full low}
    variable band "lin 31 3.1g 10.6g"           ;# 0.25 GHz rows, 4 and 6.85 GHz among them
    variable rail_load 150                      ;# ohm, the awake amplifier's 12 mA at 1.8 V
    variable python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
}

# TOP-LEVEL LINES
# Inductors and the application circuit are taken from the macro's own top level, and the route
# capacitance between leaves from the core's extraction, so that every block run sees exactly
# the parts that the whole macro has around it.
proc ::jaslna::model::lines_of {file names} {
    variable root
    set lines {}
    set text [::jaslna::bench::read_file [file join $root {*}$file]]
    foreach name $names {
        set found [regexp -line -inline "^$name\\s.*" $text]
        if {[llength $found] != 1} {
            error "[file join {*}$file] has no single line for $name"
        }
        set line [string trim [lindex [split [lindex $found 0] ";"] 0]]
        lappend lines [regsub -all {\yvss\y} $line 0]
    }
    return [join $lines \n]
}

proc ::jaslna::model::top {args} {
    return [lines_of {spice jaslna.spice} $args]
}

proc ::jaslna::model::route {args} {
    return [lines_of {bench route_loads.spice} $args]
}

# The chip's pad, ESD pair and Lin between rfin and gin, as the macro has them.
proc ::jaslna::model::input_network {} {
    return [join [list [top xesdvdd xesdvss cpad cend_pad xlin cend_core] [route cw_gin]] \n]
}

proc ::jaslna::model::path {name} {
    variable folder
    return [file join $folder $name]
}

proc ::jaslna::model::figure {text name} {
    return [dict get [::jaslna::bench::figures $text [list $name]] $name]
}

proc ::jaslna::model::lowband_of {setting} {
    return [expr {$setting eq "low"}]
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
        [route cw_pdac cw_pfix cw_vbias cw_vb2 cw_vb3]] \n]
}

# vcc_rf through the header's on-resistance, with the decoupling and any other block's current.
proc ::jaslna::model::rail_fixture {} {
    return [join [list \
        "vcc vcc 0 {vdd}" \
        "rheader vcc vcc_rf {r_header}" \
        "iother vcc_rf 0 dc {i_other}" \
        "xdecap vcc_rf 0 jaslna_decap"] \n]
}

# The switch gates are held by the sleep block's inverters through a few hundred ohm, not at RF
# ground, which reads about 0.3 dB lower at 6.85 GHz in the full band than ideal gate sources.
# Resistors measured on the sleep block stand in for the inverters, since the block's own
# transistors double the two-tone's run time.
proc ::jaslna::model::gate_fixture {} {
    return [join [list \
        "vrl_gate rl_gate_src 0 {vdd*lowband}" \
        "rrl_gate rl_gate_src rl_gate {r_rl_gate_full+lowband*(r_rl_gate_low-r_rl_gate_full)}" \
        "vrf_gate rf_gate_src 0 {vdd*lowband}" \
        "rrf_gate rf_gate_src rf_gate {r_rf_gate_full+lowband*(r_rf_gate_low-r_rf_gate_full)}"] \n]
}

proc ::jaslna::model::gain_fixture {} {
    return [join [list \
        [rail_fixture] \
        [bias_fixture] \
        [gate_fixture] \
        "xgain gin col 0 vbias vb2 clamp_q1 clamp_cascode rf_gate vcc_rf jaslna_gain" \
        "xload col tap 0 rl_gate jaslna_load" \
        [top xlp cwell] [route cw_col cw_tap]] \n]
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
            append body "\nreset\nac $band\n[::jaslna::bench::write_data $file "v($port1) v($port2)"]"
            lappend pair $file
        }
        lappend files $pair
        incr index
    }
    append body "\n.endc"
    ::jaslna::bench::simulate $name $title $body 0
    return $files
}

# Sleep logic, supply block, DAC and mirror, with the DAC's outputs on the given nodes.
proc ::jaslna::model::supply_fixture {dac_out dac_fix lowband_pin} {
    return [join [list \
        "xsleep vcc 0 vcc_rf iref pd $lowband_pin trim3 trim2 trim1 trim0 t3 t2 t1 t0 nref clamp_q1 clamp_base clamp_cascode on_late wake rl_gate rf_gate jaslna_sleep" \
        "xsupply vcc 0 vcc_rf wake nref clamp_base jaslna_supply" \
        "xdecap vcc_rf 0 jaslna_decap" \
        "xdac nref $dac_out $dac_fix t3 t2 t1 t0 0 jaslna_dac" \
        "xbias vcc 0 pdac pfix vbias vb2 vb3 on_late clamp_cascode jaslna_bias" \
        [route cw_pdac cw_pfix cw_nref cw_vbias cw_vb2 cw_vb3]] \n]
}

# GATE DRIVE
# The sleep block alone, awake, with a 1 A test current into one gate at a time at 1 MHz.
proc ::jaslna::model::gate_drive {} {
    variable settings
    set body [join [list \
        "vcc vcc 0 {vdd}" \
        "vrail vcc_rf 0 {vdd}" \
        "vgate_pin gate_src 0 {vdd*lowband}" \
        "rgate_pin gate_src gate_pin 1k" \
        "xsleep vcc 0 vcc_rf 0 0 gate_pin 0 0 0 0 t3 t2 t1 t0 nref clamp_q1 clamp_base clamp_cascode on_late wake rl_gate rf_gate jaslna_sleep" \
        "irl_gate 0 rl_gate dc 0 ac {drive_rl}" \
        "irf_gate 0 rf_gate dc 0 ac {drive_rf}" \
        ".param drive_rl=1 drive_rf=0" \
        ".control" \
        "set num_threads=1"] \n]
    set names {}
    foreach setting $settings {
        foreach gate {rl rf} {
            append body [alter [list lowband [lowband_of $setting] drive_rl [expr {$gate eq "rl"}] drive_rf [expr {$gate eq "rf"}]]]
            append body "\nreset\nac lin 1 1meg 1meg\nlet r_${gate}_gate_$setting = real(v(${gate}_gate))\nprint r_${gate}_gate_$setting"
            lappend names r_${gate}_gate_$setting
        }
    }
    append body "\n.endc"
    set text [::jaslna::bench::simulate gate_drive "jaslna switch gate drive resistance" $body 0]
    set values [::jaslna::bench::figures $text $names]
    return [join [lmap name $names {string cat $name = [dict get $values $name]}]]
}

# BIAS CURRENT AT EVERY CODE
# The DAC's outputs are taken through probes into the mirror, and the rail is loaded as the
# awake amplifier loads it.
proc ::jaslna::model::bias_codes {} {
    variable rail_load
    variable nominal_code
    set body [join [list \
        [::jaslna::bench::pd_low] \
        [supply_fixture dac_out dac_fix lowband] \
        "rrail vcc_rf 0 $rail_load" \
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

# SIGNAL PATH
# Input network, gain stage, load and buffer with a real 50 ohm source and a noiseless load,
# for the noise and the two-tone runs.
proc ::jaslna::model::signal_path {source} {
    return [join [list \
        [gain_fixture] \
        $source \
        [input_network] \
        "xbuf col rfout vcc_rf 0 vb3 jaslna_buffer" \
        [route cw_rfout] \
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
        append body "\nreset\nnoise v(rfout) vsrc $band\nsetplot noise[expr {2 * $index + 1}]\n[::jaslna::bench::write_data $file inoise_spectrum]"
        lappend files $file
        incr index
    }
    append body "\n.endc"
    ::jaslna::bench::simulate noise "jaslna signal path noise" $body 0
    return $files
}

# TWO TONES, -30 dBm each, over 10 to 30 ns: 6.85 and 6.90 GHz in the full band, 4.00 and 4.05 GHz
# in the low band. The window holds whole periods of both tones and of the third-order products.
# The largest step is 2 ps at 6.85 GHz and scales with the period, so the low band's run takes
# the same number of steps a period (its IIP3 moves by 0.004 dB against 2 ps).
proc ::jaslna::model::two_tone {params} {
    variable settings
    set source "vtone1 src mid dc 0 sin(0 {tone} {f_one} 0)\nvtone2 mid 0 dc 0 sin(0 {tone} {f_two} 0)\nrsrc src rfin 50"
    set body [join [list [signal_path $source] \
        ".param $params pin_dbm=-30 tone='sqrt(8*50*1e-3*10**(pin_dbm/10))' f_one=6.85g f_two=6.90g" \
        ".control" \
        "set num_threads=1"] \n]
    set names {}
    foreach setting $settings {
        set mhz [expr {round([::jaslna::trim::frequency $setting] / 1e6)}]
        set tones {}
        foreach {name offset} {f1 0 f2 50 low -50 high 100} {
            lappend tones $name [format %.2f [expr {($mhz + $offset) / 1e3}]]
        }
        append body [alter [list lowband [lowband_of $setting] f_one [dict get $tones f1]g f_two [dict get $tones f2]g]]
        set largest [format %.2fp [expr {2.0 * 6850 / $mhz}]]
        append body "\nreset\nsave rfout\ntran 1p 30n 0 $largest"
        foreach {name tone} $tones {
            append body \n[::jaslna::bench::tone $name v(rfout) $tone 10n 30n]
        }
        append body "\nlet fundamental = (f1_amp + f2_amp) / 2"
        append body "\nlet im3 = low_amp\nif high_amp > low_amp\n  let im3 = high_amp\nend"
        append body "\nlet iip3_dbm_$setting = -30 - db(im3 / fundamental) / 2\nprint iip3_dbm_$setting"
        lappend names iip3_dbm_$setting
    }
    append body "\n.endc"
    set text [::jaslna::bench::simulate two_tone "jaslna signal path two-tone in both settings" $body 0]
    set values [::jaslna::bench::figures $text $names]
    set result [dict create]
    foreach setting $settings {
        dict set result $setting [dict get $values iip3_dbm_$setting]
    }
    return $result
}

# WAKE-UP AND SETTING CHANGE
# The whole chain that wakes together: pins, sleep logic, supply, DAC, mirror, gain stage and
# buffer, from leaves and wire loads. A run of the gain stage alone, with its bias already up,
# misses the rail and bias that are still moving as Q1's clamp lets go, and a resistor in place
# of the buffer misses the last 2% of the tail (40 ns at fast_hot in the full band).
# pd falls at 100 ns, and at 800 ns lowband moves to the other setting. A 1 ns step moves the
# delays by 0.2 ns against bench/wake.sp's 0.5 ns and saves a quarter of the run.
proc ::jaslna::model::wake_chain {} {
    variable nominal_code
    variable settings
    set half [expr {[::jaslna::bench::env SIGNOFF_VDD] / 2}]
    set body [join [list \
        "vpd pdsrc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)" \
        "rpd pdsrc pd 1k" \
        "vchange change_src 0 pwl(0 {vdd*lowband} 800n {vdd*lowband} 800.1n {vdd*(1-lowband)})" \
        "rchange change_src change_pin 1k" \
        [supply_fixture pdac pfix change_pin] \
        "xgain gin col 0 vbias vb2 clamp_q1 clamp_cascode rf_gate vcc_rf jaslna_gain" \
        "xload col tap 0 rl_gate jaslna_load" \
        "xbuf col rfout vcc_rf 0 vb3 jaslna_buffer" \
        [input_network] \
        [top xlp cwell] [route cw_col cw_tap cw_rfout] \
        "rsrc rfin 0 50" \
        "rload rfout 0 50" \
        "cload rfout 0 150f" \
        ".param code=$nominal_code" \
        ".control" \
        "set num_threads=1"] \n]
    set names {}
    foreach setting $settings {
        append body [alter [list lowband [lowband_of $setting]]]
        append body \n[join [list \
            "reset" \
            "save vcc#branch l.xlp.lcoil#branch clamp_q1" \
            "tran 1n 1100n" \
            "let ivcc = -vcc#branch" \
            "let iq1 = -l.xlp.lcoil#branch" \
            "meas tran t_release when v(clamp_q1)=$half fall=1" \
            "meas tran ivcc_sleep_$setting avg ivcc from=50n to=100n" \
            "meas tran ivcc_awake_$setting avg ivcc from=700n to=800n" \
            "meas tran iq1_$setting avg iq1 from=700n to=800n" \
            "let iq1_error = abs(iq1 / iq1_$setting - 1)" \
            "meas tran t_settled when iq1_error=0.02 fall=last from=100n to=800n" \
            "meas tran iq1_after avg iq1 from=1000n to=1100n" \
            "let change_error = iq1 / iq1_after - 1" \
            "let change_abs = abs(change_error)" \
            "meas tran step_high_$setting max change_error from=800n to=1100n" \
            "meas tran step_low_$setting min change_error from=800n to=1100n" \
            "meas tran step_peak max change_abs from=800n to=1100n" \
            "let t_changed = 800n" \
            "if step_peak > 0.02" \
            "  meas tran t_changed when change_abs=0.02 fall=last from=800n to=1100n" \
            "end" \
            "let rail_ns_$setting = (t_release - 100n) * 1e9" \
            "let wake_ns_$setting = (t_settled - 100n) * 1e9" \
            "let change_ns_$setting = (t_changed - 800n) * 1e9" \
            "print rail_ns_$setting wake_ns_$setting change_ns_$setting ivcc_sleep_$setting ivcc_awake_$setting iq1_$setting step_high_$setting step_low_$setting"] \n]
        foreach name {rail_ns wake_ns change_ns ivcc_sleep ivcc_awake iq1 step_high step_low} {
            lappend names ${name}_$setting
        }
    }
    append body "\n.endc"
    set text [::jaslna::bench::simulate wake_chain "jaslna wake-up and setting change, pins to buffer" $body]
    set values [::jaslna::bench::figures $text $names]

    # Each run's change goes into the other setting, so its step and time belong to that one.
    set result [dict create]
    foreach setting $settings other [lreverse $settings] {
        set high [dict get $values step_high_$other]
        set low [dict get $values step_low_$other]
        dict set result $setting [dict create \
            rail_ns [dict get $values rail_ns_$setting] \
            wake_ns [dict get $values wake_ns_$setting] \
            supply_current_a [expr {[dict get $values ivcc_awake_$setting] - [dict get $values ivcc_sleep_$setting]}] \
            sleep_current_a [dict get $values ivcc_sleep_$setting] \
            iq1 [dict get $values iq1_$setting] \
            switch_step [expr {abs($high) >= abs($low) ? $high : $low}] \
            switch_ns [dict get $values change_ns_$other]]
    }
    return $result
}

# WAKE-UP OF THE WHOLE MACRO in the bench's setting, at the nominal code, as bench/wake.sp takes it
proc ::jaslna::model::macro_wake {} {
    variable nominal_code
    set body [join [list \
        "vpd pdsrc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)" \
        "rpd pdsrc pd 1k" \
        "rsrc rfin 0 50" \
        "rload rfout 0 50" \
        "cload rfout 0 150f" \
        [::jaslna::bench::dut] \
        ".param code=$nominal_code" \
        ".control" \
        "set num_threads=1" \
        "save l.xdut.xlp.lcoil#branch" \
        "tran 0.5n 800n" \
        "let iq1 = -l.xdut.xlp.lcoil#branch" \
        "meas tran iq1_settled avg iq1 from=700n to=800n" \
        "let iq1_error = abs(iq1 / iq1_settled - 1)" \
        "meas tran t_settled when iq1_error=0.02 fall=last" \
        "let wake_transistors_ns = (t_settled - 100n) * 1e9" \
        "print wake_transistors_ns" \
        ".endc"] \n]
    set text [::jaslna::bench::simulate macro_wake "jaslna wake-up, [::jaslna::bench::setting] band" $body]
    return [figure $text wake_transistors_ns]
}

# MODEL PARAMETERS FROM THE BLOCK RUNS, BOTH SETTINGS
set temp [::jaslna::bench::env SIGNOFF_TEMP]
set corner [::jaslna::bench::env SIGNOFF_CORNER]
set nominal $::jaslna::model::nominal_code
set settings $::jaslna::model::settings

set bias [::jaslna::model::bias_codes]
set currents [dict get $bias currents]
set i_nominal [lindex $currents $nominal]
set step_min [::jaslna::bench::smallest_step $currents]
set table [::jaslna::model::path bias_currents.txt]
set lines {}
for {set code 0} {$code < 16} {incr code} {lappend lines "$code [lindex $currents $code]"}
::jaslna::bench::write_file $table "[join $lines \n]\n"

set wake [::jaslna::model::wake_chain]

# The code law is fitted through the lowest, nominal and highest codes' currents, in each setting.
set law_codes [list 0 $nominal 15]
set sweeps {}
foreach setting $settings {
    foreach code $law_codes {
        lappend sweeps [list lowband [::jaslna::model::lowband_of $setting] i_dac [lindex $currents $code]]
    }
}
set params "i_dac=$i_nominal i_fix=[dict get $bias i_fix] r_header=[dict get $bias r_header] [::jaslna::model::gate_drive]"

set gain_z [::jaslna::model::zparameters gain_z "jaslna gain stage, load and feedback, Z-parameters" \
    [::jaslna::model::gain_fixture] gin col "$params i_other=0" $sweeps]

# The buffer carries the gain stage's nominal current through the header beside its own.
set buffer_fixture [join [list [::jaslna::model::rail_fixture] [::jaslna::model::bias_fixture] \
    "xbuf col rfout vcc_rf 0 vb3 jaslna_buffer" [::jaslna::model::route cw_rfout]] \n]
set buffer_z [lindex [::jaslna::model::zparameters buffer_z "jaslna buffer Z-parameters" \
    $buffer_fixture col rfout "$params i_other=[dict get $wake full iq1]"] 0]
set input_z [lindex [::jaslna::model::zparameters input_z "jaslna input network Z-parameters" \
    "vcc vcc 0 {vdd}\n[::jaslna::model::input_network]" rfin gin ""] 0]

set noise_files [::jaslna::model::noise "$params i_other=0" $sweeps]
set iip3 [::jaslna::model::two_tone "$params i_other=0"]

# Sleep is the same in both settings, so the larger reading stands for both.
set sleep_current [tcl::mathfunc::max {*}[lmap setting $settings {dict get $wake $setting sleep_current_a}]]
set parameter_file [::jaslna::model::path jaslna_params.txt]
set command [list $::jaslna::model::python -m measure.model --corner $corner --temp $temp \
    --nominal-code $nominal --currents $table \
    --input-network {*}$input_z --buffer {*}$buffer_z \
    --sleep-current-a=$sleep_current --out $parameter_file]
set index 0
foreach setting $settings {
    foreach code $law_codes {
        set amps [lindex $currents $code]
        lappend command --$setting-gain $amps {*}[lindex $gain_z $index] --$setting-noise $amps [lindex $noise_files $index]
        incr index
    }
    lappend command --$setting-iip3-dbm=[dict get $iip3 $setting]
    foreach key {supply_current_a rail_ns wake_ns switch_step switch_ns} {
        lappend command --$setting-[string map {_ -} $key]=[dict get $wake $setting $key]
    }
}
cd $::jaslna::model::root
exec {*}$command

# TRANSISTORS: the whole macro, drawn leaves extracted, in the bench's setting
set result [::jaslna::bench::trim]
set code [dict get $result code]
set s21_transistors [dict get $result s21_db]
set wake_transistors [::jaslna::model::macro_wake]

# MODEL: the Icarus probe wakes the model in that setting and at that code, and measures a small tone
set probe [::jaslna::model::path jaslna_probe.vvp]
exec iverilog -g2012 -o $probe model/jaslna.sv model/jaslna_probe.sv
set text [exec vvp -n $probe +params=$parameter_file +code=$code +carrier=[::jaslna::bench::carrier] \
    +lowband=[::jaslna::bench::lowband]]
set model [::jaslna::bench::figures $text {s21_model_db s11_model_db nf_model_db iip3_model_dbm p1db_model_dbm wake_model_ns switch_model_ns sleep_model_ua}]

# FIGURES
dict for {name value} $model {
    ::jaslna::bench::report $name $value
}
::jaslna::bench::report s21_transistors_db $s21_transistors
::jaslna::bench::report s21_abs_error_db [expr {abs([dict get $model s21_model_db] - $s21_transistors)}]
::jaslna::bench::report wake_transistors_ns $wake_transistors
::jaslna::bench::report wake_delay_error_pct \
    [expr {100 * ([dict get $model wake_model_ns] - $wake_transistors) / $wake_transistors}]
::jaslna::bench::report bias_step_min_lsb $step_min
::jaslna::bench::report code $code
