.include jaslna_inductor.spice
.include jaslna_core.spice

.subckt jaslna rfin rfout vcc vss iref pd lowband trim3 trim2 trim1 trim0
* APPLICATION CIRCUIT
* The chip's RF pad and its 2 kV ESD pair sit on rfin, so every bench drives the match as a chip does.
* pad_spread, lin_spread, lin_q and lin_end_cap are 1, 1, 10 and 0 here, and the crossings move them.
xesdvdd vcc rfin vss diodevdd_2kv dev_a={35*pad_spread}     ; 20 fF at 1.8 V reverse, 8.3 ohm
xesdvss vcc rfin vss diodevss_2kv dev_a={35*pad_spread}     ; 33 fF at 0 V, 5.7 ohm
cpad rfin vss {31f*pad_spread}                  ; 80 um TopMetal2 pad, 20.7 fF at 3.23 aF/um2 and 10.0 fF at 31.2 aF/um of edge
cend_pad rfin vss {lin_end_cap}                 ; a spiral's end capacitance, none for the lumped Lin
xlin rfin gin jaslna_inductor l={0.78n*lin_spread} q={lin_q} f0=6.85g   ; a low-pass pi with the pad and the base node, matched to 10.6 GHz
cend_core gin vss {lin_end_cap}

* INDUCTORS
xlp tap vcc_rf jaslna_inductor l=0.15n q=10 f0=6.85g         ; less peaking keeps Rin up at 10.6 GHz

* CORE
xcore gin rfout vcc vss iref pd lowband trim3 trim2 trim1 trim0 tap vcc_rf jaslna_core

* RF SWITCH WELL
* The kit's extraction leaves n-well capacitance undefined. The Rf switch's well is tied to vcc_rf,
* not to col, so that its source junctions cannot couple col to Rfb when the switch is open. The
* drawn well is 94 um2 with 39 um of edge, 25 fF at 0 V and 17 fF at 1.78 V by the junction figures
* of the kit's deep n-well diode (ddnwpsub: 70 aF/um2, 0.47 fF/um).
cwell vcc_rf vss 20f

.ends jaslna
