jaslna_decap capacitance from the admittance at 10 MHz
.param vdd=1.8

vrail vcc_rf 0 dc {vdd} ac 1
xdut vcc_rf 0 jaslna_decap

.control
set num_threads=1
ac lin 1 10meg 10meg
let capacitance = imag(-i(vrail)) / (2 * pi * 10e6)
let capacitance_pf = capacitance * 1e12
echo "capacitance_pf = $&capacitance_pf"
.endc
.end
