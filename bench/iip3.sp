jaslna input IP3, two tones 50 MHz apart at the setting's carrier
.include ../spice/jaslna.spice
.include sources.spice
* Code 5 is the code that the trim procedure picks at the typical corner in either setting.
.param vdd=1.8 code=5 lowband=0 iref_scale=1 pad_spread=1 lin_spread=1 lin_q=10 lin_end_cap=0
* -30 dBm available from 50 ohm in each tone, at 6.85 and 6.90 GHz in the full band, 4.00 and 4.05 GHz in the low band
.param pin_dbm=-30 tone='sqrt(8*50*1e-3*10**(pin_dbm/10))'
.param f1='6.85g - 2.85g*lowband' f2='f1 + 50meg'

* SOURCES
vpd pdsrc 0 0
rpd pdsrc pd 1k
vtone1 src mid dc 0 sin(0 {tone} {f1} 0)
vtone2 mid 0 dc 0 sin(0 {tone} {f2} 0)
rsrc src rfin 50
rload rfout 0 50
cload rfout 0 150f
* the tone frequencies as node voltages, for the control block
vf1 f1node 0 {f1}
rf1 f1node 0 1k

xdut rfin rfout vcc 0 iref pd lowband trim3 trim2 trim1 trim0 jaslna

.control
set num_threads=1
save rfout src f1node
tran 1p 60n 0 2p

* TONE AMPLITUDES over 20 to 60 ns, a whole number of periods of every tone in either setting
let omega = 2 * pi * v(f1node)[0]
let spacing = 2 * pi * 50e6
let src_i = v(src) * sin(omega * time)
let src_q = v(src) * cos(omega * time)
meas tran src_i_int integ src_i from=20n to=60n
meas tran src_q_int integ src_q from=20n to=60n
let tone_amp = 2 * sqrt(src_i_int^2 + src_q_int^2) / 40n
let f1_i = v(rfout) * sin(omega * time)
let f1_q = v(rfout) * cos(omega * time)
meas tran f1_i_int integ f1_i from=20n to=60n
meas tran f1_q_int integ f1_q from=20n to=60n
let f1_amp = sqrt(f1_i_int^2 + f1_q_int^2)
let f2_i = v(rfout) * sin((omega + spacing) * time)
let f2_q = v(rfout) * cos((omega + spacing) * time)
meas tran f2_i_int integ f2_i from=20n to=60n
meas tran f2_q_int integ f2_q from=20n to=60n
let f2_amp = sqrt(f2_i_int^2 + f2_q_int^2)
let im_low_i = v(rfout) * sin((omega - spacing) * time)
let im_low_q = v(rfout) * cos((omega - spacing) * time)
meas tran im_low_i_int integ im_low_i from=20n to=60n
meas tran im_low_q_int integ im_low_q from=20n to=60n
let im_low_amp = sqrt(im_low_i_int^2 + im_low_q_int^2)
let im_high_i = v(rfout) * sin((omega + 2 * spacing) * time)
let im_high_q = v(rfout) * cos((omega + 2 * spacing) * time)
meas tran im_high_i_int integ im_high_i from=20n to=60n
meas tran im_high_q_int integ im_high_q from=20n to=60n
let im_high_amp = sqrt(im_high_i_int^2 + im_high_q_int^2)

* IIP3 from the worse side
let fundamental = (f1_amp + f2_amp) / 2
let im3 = im_low_amp
if im_high_amp > im_low_amp
  let im3 = im_high_amp
end
let im3_dbc = db(im3 / fundamental)
let fundamental_v = 2 * fundamental / 40n
let gain_two_tone_db = db(2 * fundamental_v / tone_amp)
let pin_dbm = db(tone_amp) + 10 * log10(1 / 0.4)
let iip3_dbm = pin_dbm - im3_dbc / 2
print pin_dbm im3_dbc gain_two_tone_db iip3_dbm
.endc
.end
