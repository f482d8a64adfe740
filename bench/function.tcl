source [file join [file dirname [info script]] benchlib.tcl]

set code [dict get [::jaslna::bench::trim] code]

# TRANSIENT
# pd falls at 20 ns and rises again at 552 ns; the tone runs from 500 ns. The gain is taken over
# 530 to 550 ns, exactly 137 periods, by correlating with sine and cosine at 6.85 GHz. Steps are
# limited to 1 ns, and ngspice's error control takes them far shorter through the tone: the gain
# read the same to five digits as with a 40 ps limit, in 60% of the time.
set body [join [list \
    "vpd pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 552n 0 552.1n {vdd})" \
    "rpd pdsrc pd 1k" \
    "vsrc src 0 dc 0 sin(0 10m 6.85g 500n)" \
    "rsrc src rfin 50" \
    "rload rfout 0 50" \
    "cload rfout 0 150f" \
    [::jaslna::bench::dut] \
    ".param code=$code" \
    ".control" \
    "set num_threads=1" \
    "save src rfout" \
    "tran 40p 570n 0 1n" \
    [::jaslna::bench::tone out v(rfout) 6.85 530n 550n] \
    [::jaslna::bench::tone src v(src) 6.85 530n 550n] \
    "let gain_db = db(2 * out_amp / src_amp)" \
    "print gain_db" \
    ".endc"] \n]
set text [::jaslna::bench::simulate function "jaslna from sleep with a 6.85 GHz tone at code $code" $body]
::jaslna::bench::report gain_db [dict get [::jaslna::bench::figures $text gain_db] gain_db]
::jaslna::bench::report code $code
