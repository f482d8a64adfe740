jaslna datasheet
================

jaslna is a 3.1 to 10.6 GHz low-noise amplifier hard macro for IHP SG13G2, for impulse-radio UWB receivers that duty-cycle their front end. The gain stage is an npn13G2 cascode (Q1 under Q2) with an rppd resistor fed back from the cascode collector to Q1's base. The feedback sets a real 50 ohm input, Rf = Rs (1 + \|Av\|), and the stage gain hides the resistor's noise. A shunt-peaking rppd load, a bias mirror with a 4-bit trim DAC and an emitter follower into the mixer complete the signal path. A power-down pin puts the macro to sleep at tens of nanoamperes, and it wakes into specification in under 400 ns. A second gain setting, selected by the lowband pin, gives the 3.1 to 4.8 GHz group 4.0 dB more gain at 4 GHz at the same current (typical, code 5). Every RF figure is taken at the chip's RF pad, through the pad and its ESD pair.

Block diagram
-------------

::

   vcc ──────────────┬──────────────────────────────────────────────┐
                     │ jaslna_supply: 6000 um hv PMOS header,        │
                     │ iref soft start, rail discharge               │
                     │ jaslna_decap: 7 x 7.35 pF cap_cmim            │
                     └── vcc_rf ──────┬─────────────────┬────────────┘
                                      Lp 0.15 nH        │
                                      │                 │
                                 jaslna_load (RLa, RLb) │
                                      │ col             │
   rfin ─┬─ Lin 0.78 nH ─ jaslna_gain ────────────────┴── jaslna_buffer ── rfout
    pad, ESD pair           Cin, Q1/Q2, Rfa, Rfb + Cf      Cc, Q3 follower, Q4 sink, Cout
                                      │ vbias, vb2           │ vb3
                               jaslna_bias ──────────────────┘
                               1 to 8 PMOS mirror, Qb, vb2 and vb3 with their clamps
                                      │ pdac, pfix
                               jaslna_dac: unit array on nref, Inom (3 + code) / 8
                                      │ nref, t0..t3
   iref, pd, lowband, ───────── jaslna_sleep: input buffers, iref switch, sleep sequence,
   trim[3:0]                    gain-setting switch drive

Every leaf is drawn from the PDK's parametric cells, and the eight leaves form one hard macro, jaslna_core (see Hard macro). The inductors are lumped parts outside the core, and the chip's RF pad with its ESD pair is part of the application circuit.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rfin
     - input
     - RF input at the chip's RF pad, 50 ohm, with the pad's ESD pair (see Application circuit), AC-coupled inside
   * - rfout
     - output
     - RF output into 50 ohm with 150 fF (the mixer's input), AC-coupled inside
   * - vcc
     - supply
     - 1.8 V
   * - vss
     - ground
     - ground and substrate
   * - iref
     - input
     - reference current into the pin
   * - pd
     - input
     - 1.8 V CMOS, high puts the macro to sleep
   * - trim[3:0]
     - input
     - 1.8 V CMOS, bias trim code, binary, 5 is nominal
   * - lowband
     - input
     - 1.8 V CMOS, high selects the gain setting for the 3.1 to 4.8 GHz group, low the full band

The control pins drive gates only.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - vcc
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - iref, proportional to absolute temperature
     - 37.5 at 27 C
     - 50 at 27 C
     - 62.5 at 27 C
     - uA
   * - iref pin voltage (compliance)
     - 0.5
     -
     - vcc
     - V
   * - RF input, available from 50 ohm, full band
     -
     -
     - -6
     - dBm
   * - RF input, available from 50 ohm, low band
     -
     -
     - -9.5
     - dBm

iref must flow whenever pd is low. Without it the header never turns on and the macro stays asleep, so a missing reference costs gain, not the device. The chip may leave iref on in sleep, since the open switch lets its source saturate at vcc.

The trim covers iref 25% low or high in both settings at every corner. With iref at 37.5 and 62.5 uA the picked codes run from 3 to 15 and the trimmed S21 stays within -0.54 to +0.27 dB of its typical value (printed trim runs of the run named under Electrical characteristics). The low band at slow_hot with iref 25% low picks code 15, the end of the range, and a reference outside these limits has not been simulated.

The largest RF input is set by the collector voltages, not by linearity. In the full band, at -6 dBm and 6.85 GHz, the highest Vce of any HBT is 1.37 V (Q4, the follower's sink, at fast_hot), while the gain there is already compressed by 10.7 to 13.7 dB. The sink's Vce rises by about 80 mV a dB above -6 dBm. In earlier runs of the overdrive bench at higher levels at fast_hot, it reached 1.46 V at -5 dBm and 1.53 V at -3 dBm, and Q2's Vce reached 1.57 V at 0 dBm (at the pin, before the pad was added). The low band has 4.0 dB more gain, so its largest input is -9.5 dBm, where Q4's Vce reaches 1.43 V at fast_hot with a 4 GHz tone (extracted, at the pad, the run named under Electrical characteristics).

The gain setting may be changed while the macro is awake. The chip moves lowband and the trim pins together, to the code recorded for the new setting, and the gain is within 0.1 dB of the new setting's small-signal S21 200 ns later in both directions at every corner. lowband is ignored in sleep, and the macro wakes into either setting.

Application circuit
-------------------

rfin is the chip's RF pad. The pad carries the PDK's 2 kV ESD pair, and Lin joins it to the core's input, so every RF figure in this datasheet is taken at the pad through the pair. The parts below are part of the match and are simulated with the macro in every bench that drives rfin (spice/jaslna.spice).

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Placed
   * - diodevdd_2kv
     - 35 um2, 20 fF at 1.8 V reverse, 8.3 ohm
     - from the pad to vcc
   * - diodevss_2kv
     - 35 um2, 33 fF at 0 V, 5.7 ohm
     - from vss to the pad
   * - RF pad
     - 80 um TopMetal2, 31 fF
     - rfin
   * - Lin
     - 0.78 nH, Q 10 at 6.85 GHz (3.4 ohm)
     - from the pad to the core's input (Cin)
   * - Lp
     - 0.15 nH, Q 10 at 6.85 GHz
     - in series with the load to vcc_rf, shunt peaking

The pair is 49.9 fF at -40 C, 52.8 fF at 27 C and 55.1 fF at 85 C with the pad at 0 V, and its capacitance does not move with process, because the PDK's diode corners load the same ESD models. It leaks 0.14 nA from vcc at 1.89 V and 85 C. The pad's 31 fF is 20.7 fF of area at 3.23 aF/um2 and 10.0 fF of edge at 31.2 aF/um, the TopMetal2 figures of the PDK's extraction rules. The pad, the pair and the core's input capacitance form a low-pass pi with Lin, and 0.78 nH is chosen for the full band's match at 10.6 GHz. Both inductors are simulated as an L with a series R set by the stated Q. A lower Q costs gain and noise at the top of the band.

Every figure in this datasheet is simulated with vss and vcc ideal at the macro's edge, with rfin's source and rfout's load returning on vss. With inductance in the ground return and a supply lead that is not decoupled at vcc (the macro's own decoupling is on vcc_rf, behind the header), Rollett K falls below 1 near 20 GHz in the low band.

Lin may be a spiral. Every RF row holds in both settings with Lin's inductance within 10% of 0.78 nH (0.70 to 0.86 nH) and its Q at 6.85 GHz down to 7. The inductance was moved at slow_cold, where the match is tightest, and the Q at slow_cold and at slow_hot, where gain and noise are worst. The worst S11 of those cases is -11.57 dB in the full band and -11.41 dB in the low band (Q 7 at slow_cold), and the low band's NF at slow_hot with Q 7 is 2.84 dB. A Q of 5 still holds the match (S11 -11.29 dB and -11.15 dB, the low band's S21 16.48 dB, at slow_cold) but misses one noise row: at slow_hot the low band's NF reaches 3.005 dB, 0.005 dB over its 3 dB limit. Lin must therefore have a Q of at least 7. The match also tolerates 30 fF at each end of Lin (-11.51 dB of S11 in the full band and -11.33 dB in the low band at slow_cold) and pad and pair 15% lighter or heavier than stated. Larger end capacitance, and inductance and Q moved together, have not been simulated. These cases are from `make crossings` on 25 December 2026, 05:09 UTC, at commit 8d320eb, and Q 7 at slow_hot from the same bench at 05:43 UTC, at commit 6b63276, all on jaslna_core extracted flat (see Crossings, Application circuit and Lin's inductance and Q).

The pair steers an ESD strike into vcc or vss. It needs the chip's supply clamp between vcc and vss, which lies outside the macro and is not in the PDK's SPICE models. No ESD event is simulated: the PDK's ESD models are level-1 compact diodes, fit for small signal and leakage but not for the ampere currents of a strike, and the clamp that carries them is the chip's. The pair's rating is the PDK's 2 kV for its cells.

The pair stays below conduction at the largest input. At -6 dBm in the full band the pad swings at most 0.22 V peak, and at -9.5 dBm in the low band 0.16 V (overdrive bench, every corner, extracted, the run named under Electrical characteristics), well below the pair's forward voltage. In sleep a fully reflected -6 dBm tone would reach about twice that, which has not been simulated. The PDK's general analog pad cell, sg13g2_IOPadAnalog, carries MOS clamps sized for its I/O ring, not for 10 GHz, and is not the cell meant here.

Electrical characteristics
--------------------------

The figures below are from `signoff run signoff/jaslna.toml --release` on 25 December 2026, started 00:25 UTC, at commit e47c958 (signoff 1.6c), which passed all 45 spec rows, caught four of its five planted faults and ended SIGNOFF FAIL: the release admits no open item, and the ESD-pair fault stands in signoff/pending as a listed miss (see the design failure notes). It ran the typical, slow_cold, fast_hot and slow_hot corners, with 16 mismatch samples at every corner for the trim of each setting, and the plots and the model's parameter files are drawn from the same run. Min and max are taken over the corners, and over the samples where the row names them. Typ is the typical corner's figure. Where a row names codes 0, 5 and 15, each corner's figure is the worst over those codes. Every RF figure is taken at the pad, through the pad's 31 fF and the ESD pair, at the code that the trim procedure picked at each corner in that setting (full band 5, 5, 6 and 7, low band 5, 5, 6 and 11). "Extracted" means the transistor-level macro as jaslna_core extracted flat from its layout, routes between leaves included. The Rf switch's n-well is tied to vcc_rf and is not extracted, because the PDK's extraction has no n-well to substrate capacitance. It is simulated as a stated 20 fF on vcc_rf.

Full band, lowband low:

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - S21, least from 3.1 to 10.6 GHz
     - 12.64
     - 12.64
     - 12.84
     - dB
     - extracted
   * - Gain flatness, greatest less least S21 in band
     - 0.14
     - 0.29
     - 0.35
     - dB
     - extracted
   * - S21 at 6.85 GHz after trim, less the target, corners and 16 samples at each
     - -0.26
     - 0.00
     - 0.30
     - dB
     - extracted
   * - S11 at the pad, greatest in band
     - -16.20
     - -13.36
     - -11.79
     - dB
     - extracted
   * - NF at the pad, greatest in band, source at 290 K
     - 2.32
     - 2.67
     - 3.38
     - dB
     - extracted
   * - Rollett K, least from 0.5 to 20 GHz
     - 18.3
     - 19.8
     - 21.6
     - 
     - extracted
   * - \|Delta\|, greatest from 0.5 to 20 GHz
     - 0.38
     - 0.44
     - 0.50
     - 
     - extracted
   * - Input IP3, two tones at 6.85 and 6.90 GHz
     - -10.7
     - -10.7
     - -10.7
     - dBm
     - schematic, typical only
   * - Input 1 dB compression point at 6.85 GHz
     - -20.2
     - -20.2
     - -20.2
     - dBm
     - extracted, typical only
   * - Gain compression of a -6 dBm tone at 6.85 GHz
     - 10.7
     - 12.0
     - 13.7
     - dB
     - extracted
   * - Highest Vce of any HBT with a -6 dBm tone
     - 1.14
     - 1.22
     - 1.37
     - V
     - extracted
   * - Peak voltage at the pad with a -6 dBm tone
     - 0.19
     - 0.22
     - 0.22
     - V
     - extracted
   * - Power with pd low, code 5
     - 21.6
     - 21.6
     - 21.6
     - mW
     - extracted, typical only
   * - Supply current in sleep, 1.0 to 1.4 us after pd rises, codes 0, 5 and 15
     - 0.067
     - 
     - 0.071
     - uA
     - extracted, fast_hot only
   * - Wake-up, pd falling to Q1's collector current within 2%, codes 0, 5 and 15
     - 124
     - 201
     - 294
     - ns
     - extracted
   * - Q1's current overshoot during wake-up, codes 0, 5 and 15
     - 0.0
     - 0.0
     - 0.6
     - %
     - extracted
   * - Highest Vce of any HBT through sleep, wake-up and operation, no RF
     - 0.93
     - 1.11
     - 1.14
     - V
     - extracted
   * - Lowest Vce of any HBT while awake, codes 0, 5 and 15
     - 0.418
     - 0.608
     - 0.674
     - V
     - extracted
   * - Highest HBT base voltage in sleep
     - 0.001
     - 0.003
     - 0.029
     - V
     - extracted
   * - Trim code picked, corners and 16 samples at each
     - 2
     - 5
     - 9
     - 
     - extracted
   * - Bias current step between adjacent codes
     - 0.84
     - 0.98
     - 0.98
     - LSB
     - extracted
   * - Model against transistors, \|S21 difference\| at 6.85 GHz and the picked code
     - 0.014
     - 0.014
     - 0.023
     - dB
     - model and extracted

Low band, lowband high:

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - S21, least from 3.1 to 4.8 GHz
     - 16.54
     - 16.58
     - 16.72
     - dB
     - extracted
   * - Gain flatness, greatest less least S21 from 3.1 to 4.8 GHz
     - 0.07
     - 0.11
     - 0.17
     - dB
     - extracted
   * - S21 at 4 GHz after trim, less the target, corners and 16 samples at each
     - -0.28
     - 0.07
     - 0.25
     - dB
     - extracted
   * - S21 at 6.85 GHz
     - 16.28
     - 16.35
     - 16.53
     - dB
     - extracted
   * - S21 at 10.6 GHz
     - 15.53
     - 15.80
     - 16.07
     - dB
     - extracted
   * - S11 at the pad, greatest from 3.1 to 4.8 GHz
     - -17.95
     - -13.00
     - -11.62
     - dB
     - extracted
   * - S11 at 3.1 GHz at each seed's picked code, 16 samples at each corner
     - -18.52
     - -13.00
     - -10.80
     - dB
     - extracted
   * - NF at the pad, greatest from 3.1 to 4.8 GHz, source at 290 K
     - 1.88
     - 2.13
     - 2.71
     - dB
     - extracted
   * - Rollett K, least from 0.5 to 20 GHz
     - 17.5
     - 17.9
     - 18.2
     - 
     - extracted
   * - \|Delta\|, greatest from 0.5 to 20 GHz
     - 0.37
     - 0.41
     - 0.47
     - 
     - extracted
   * - Input IP3, two tones at 4.00 and 4.05 GHz
     - -13.5
     - -13.5
     - -13.5
     - dBm
     - schematic, typical only
   * - Gain compression of a -9.5 dBm tone at 4 GHz
     - 9.9
     - 11.5
     - 13.7
     - dB
     - extracted
   * - Highest Vce of any HBT with a -9.5 dBm tone
     - 1.21
     - 1.25
     - 1.43
     - V
     - extracted
   * - Peak voltage at the pad with a -9.5 dBm tone
     - 0.14
     - 0.15
     - 0.16
     - V
     - extracted
   * - Power with pd low, code 5
     - 21.6
     - 21.6
     - 21.6
     - mW
     - extracted, typical only
   * - Supply current in sleep, codes 0, 5 and 15
     - 0.066
     - 
     - 0.073
     - uA
     - extracted, fast_hot only
   * - Wake-up into the low band, codes 0, 5 and 15
     - 152
     - 229
     - 341
     - ns
     - extracted
   * - Highest Vce of any HBT through sleep, wake-up and operation, no RF
     - 0.94
     - 1.09
     - 1.14
     - V
     - extracted
   * - Lowest Vce of any HBT while awake, codes 0, 5 and 15
     - 0.417
     - 0.608
     - 0.673
     - V
     - extracted
   * - Trim code picked, corners and 16 samples at each
     - 2
     - 5
     - 13
     - 
     - extracted
   * - S21 at 4 GHz at the full band's code, less the low band's target (one code for both), corners and samples
     - -0.85
     - 0.07
     - 0.22
     - dB
     - extracted
   * - Gain 200 ns after lowband and trim change together, less the new setting's S21, both directions
     - -0.087
     - -0.062
     - -0.024
     - dB
     - extracted
   * - Highest Vce of any HBT within 200 ns of a setting change
     - 0.93
     - 1.02
     - 1.06
     - V
     - extracted
   * - Model against transistors, \|S21 difference\| at 4 GHz and the picked code
     - 0.017
     - 0.041
     - 0.056
     - dB
     - model and extracted

In both tables the lowest Vce is taken over codes 0, 5 and 15 at each corner, so its max column is the highest of the corners' lowest figures.

Power-down and wake-up
----------------------

Sleep entry is sequenced so that no HBT sees more than 1.5 V. pd rising turns the header off at once, and the amplifier's own current empties vcc_rf. About 30 ns later a delayed copy of pd clamps Q1's base, opens the iref path and turns the DAC off. The remaining bias lines are clamped to vss once vcc_rf is below about 0.9 V, and a weak discharge then holds the rail at vss. Sleep is defined from 1 us after pd rises.

pd falling releases the clamps, closes the iref path, and lets a pull-down mirrored from iref turn the header on over about 100 ns. Q1's base clamp is held until vcc_rf has passed about 0.9 V, so the rail's edge can't kick Q1's collector. The quiescent collector current then settles with the time constant of Q1's base network behind Rb.

Trim procedure
--------------

The production tester trims each part once in each gain setting, with the procedure in trim/jaslna_trim.tcl:

1. Power the part at 1.8 V with iref flowing and pd low.
2. With lowband low, measure S21 at 6.85 GHz, from a 50 ohm source into 50 ohm with 150 fF, at each of the 16 codes. With lowband high, measure S21 at 4 GHz at each code.
3. Call ``::jaslna::trim::run_settings PART MEASURE -record FILE``, where MEASURE is a command that takes the setting (full or low) and a code and returns S21 in dB. In each setting it picks the code whose S21 lies nearest that setting's typical value, 12.84 dB at 6.85 GHz in the full band (S21 at the typical corner and code 5, at the pad) and 16.58 dB at 4 GHz in the low band (0.07 dB under the same reading, 16.65 dB, so that the weakest seed at slow_hot keeps two codes of range), and judges it.
4. Program both codes. The chip applies the low band's code whenever it raises lowband, so lowband and trim change together. A part whose best code still misses by more than 1 dB in either setting is returned as rejected and must not be shipped.

Each part adds one line to the record: part, then code, S21 at that code and S21 at code 5 for the full band and again for the low band, and the status (trimmed or rejected). ``::jaslna::trim::run PART MEASURE -setting full|low`` trims one setting alone. The procedure fails, and records nothing, on a measurement that is missing, not a number or not finite.

Real-number model
-----------------

model/jaslna.sv is a real-number SystemVerilog model of the macro for the receiver's simulations. It has the macro's pins, with rfin, rfout, vcc and iref as reals, and an extra real output icc for the current it draws from vcc. rfin is taken as the wave incident from a 50 ohm source, which is the pin voltage when the input is matched, and rfout as the voltage across the 50 ohm and 150 fF load, so rfout / rfin is S21 at the carrier. S11 and NF are reported, and S11 is not applied to rfin.

Its behaviour is a handful of formulas in the parameters of one corner, held for each gain setting:

- x = ln(I(code) / I(5)), with I the bias current at each code.
- S21, S11 and NF in dB are q0 + q1 x + q2 x^2 at each frequency row, interpolated linearly in frequency, from the table of the setting that lowband selects.
- A cubic set by each setting's IIP3 compresses the output, so the model's P1dB is 9.64 dB below its IIP3.
- After pd falls, the output is zero until the rail has come up and then rises as 1 - exp(-t / tau), reaching 98% at the wake-up delay. The delay is the characterised one times 1.1 (the WAKE_MARGIN parameter), so a chip that times its first sample from the model never samples before the transistors have settled.
- A change of lowband while awake switches the tables at once, and the bias current steps and settles as the block run measured (switch_step and switch_ns in the parameter file). lowband is ignored in sleep and read at wake-up.
- pd high gives no output and the sleep current.
- An unknown or floating pd, or an unknown trim bit or lowband while pd is low, gives NaN at rfout and icc and an error message. A missing iref gives no output and a warning.

The parameters come from block simulations at each corner, made by bench/model.tcl in every sign-off run. It simulates the bias current at every code through the pins, the gain stage with its load and feedback as a two-port at the currents of codes 0, 5 and 15 in both settings, the buffer into 50 ohm and 150 fF, the input network (the pad, the ESD pair and Lin, as the macro has them), the signal path's noise and a two-tone in both settings, and one wake-up run in which the pins, sleep logic, supply, DAC, mirror, gain stage and buffer wake together. In each block run the neighbouring blocks that it leaves out are stood in for by what their own runs measured: the DAC's current as a sink into the mirror, the header as its on-resistance, and the sleep block's switch-gate inverters as their measured output resistance, because the gates are not at RF ground and an ideal gate drive reads 0.3 dB high at 6.85 GHz. The block two-ports are cascaded in measure/model.py. The model's S21 is never taken from a run of the whole macro, so the comparison below is a check of both. The bench also runs the whole macro's wake-up in its own setting, to hold the model's delay to the transistors'.

.. list-table:: Model against the extracted macro, full band at 6.85 GHz, same run
   :header-rows: 1

   * - Corner
     - Code
     - S21, model (dB)
     - S21, extracted (dB)
     - \|Difference\| (dB)
     - Wake-up, model (ns)
     - Wake-up at code 5, extracted (ns)
     - IIP3, model (dBm)
   * - typical
     - 5
     - 12.823
     - 12.836
     - 0.014
     - 233
     - 212
     - -10.7
   * - slow_cold
     - 5
     - 12.972
     - 12.994
     - 0.022
     - 317
     - 289
     - -13.4
   * - fast_hot
     - 6
     - 13.003
     - 12.980
     - 0.023
     - 161
     - 148
     - -8.6
   * - slow_hot
     - 7
     - 12.802
     - 12.780
     - 0.022
     - 139
     - 128
     - -8.9

In the low band at 4 GHz the model lies within 0.056 dB of the extracted macro at every corner, and its wake-up delay is 8.5 to 9.9% over the transistors'. The model's IIP3 comes from the block two-tone at each corner and is -13.5 dBm at typical in the low band. The specification's limit on the S21 difference is 0.5 dB at every corner, and the model's delay must lie 0 to 20% over the transistors'.

To use the model, compile model/jaslna.sv with the chip's testbench and give it a parameter file, either as its PARAM_FILE parameter or as +params=FILE. model/params/ holds the files of the four corners from the release run named above, written by bench/model.tcl. CARRIER_HZ sets the frequency at which the band tables are read (6.85 GHz by default, so a low-band user sets 4 GHz or the carrier in use), and NOISE_BW_HZ adds the model's input noise over that bandwidth, drawn once for each change of rfin. `make model` runs the model's self-checking Icarus testbench.

Hard macro
----------

jaslna_core is the drawn macro that a chip places. It holds the eight leaves, joined by straight straps with no router: bias and control lines on Metal3 (across) and Metal4 (up and down), the collector on TopMetal2, and the rails on TopMetal1 and TopMetal2. It is 476.5 um by 388.4 um (185088 um2), drawn by layout/jaslna_core.py (`make layout`), and each leaf by the layout file of its own name. Its subcircuit is spice/jaslna_core.spice, and the application's top level, spice/jaslna.spice, adds the pad, the ESD pair, Lin and Lp around it.

.. figure:: layout_core.png

   jaslna_core, from the GDS that `make layout` writes (`make plots`).

The signal runs along the bottom row, from gin at the left edge through the gain stage, the load and the follower to rfout at the right edge. The gain stage's cascode decoupling stands over its array, so its collector bus ends at the leaf's edge, and the collector strap is 32 um long to the load and 68 um to the follower. vcc_rf runs as a 14 um TopMetal2 rail above the signal row, under the decoupling, and the header lies beyond the decoupling. vss runs as a 14 um TopMetal2 strap along the left, bottom and right edges, and vcc along the top edge. The bias mirror, the trim DAC and the sleep logic lie in a column at the left, beyond the rail, and their lines reach the signal row through a channel under the rail. Every pin is labelled on its metal at the macro's edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Edge
     - Position (um)
     - Connects to
   * - gin
     - TopMetal1
     - left
     - y 57.4 to 63.4
     - Lin from the pad (the gain stage's input capacitor)
   * - rfout
     - Metal5
     - right
     - y 63.0 to 69.0
     - the mixer
   * - tap
     - TopMetal1
     - bottom
     - x 238.5 to 244.5
     - Lp, 0.15 nH to vcc_rf
   * - vcc_rf
     - TopMetal1
     - bottom
     - x 246.5 to 256.5
     - Lp; the rail behind the header, for no other load
   * - vcc
     - TopMetal2
     - top
     - x 18.0 to 456.5
     - 1.8 V supply
   * - vss
     - TopMetal2
     - left, bottom and right
     - the whole edge
     - ground and substrate
   * - pd, trim0 to trim3, lowband, iref
     - Metal4
     - top
     - x 71.8, 105.1, 111.7, 118.4, 125.1, 131.7 and 144.0
     - the chip's control and reference

`make lef` writes the macro's LEF abstract to build/lef/jaslna_core.lef from the GDS (layout/write_lef.py): its size, each pin on its metal, and obstructions over every metal's extent less the pins. signoff/jaslna_core.toml checks the abstract against the layout. The xschem symbol xschem/jaslna_core.sym has its pins in the subcircuit's port order, which tests/test_core_symbol.py checks by netlisting a small schematic in batch.

The macro's extraction is capacitance only. Its wiring capacitance is 3158 fF, of which the eight leaves' own extractions hold 2752 fF, so about 406 fF is in the routes between leaves (`signoff run` of signoff/jaslna_core.toml on 25 December, 00:28 UTC, and of each leaf's configuration between 24 December, 22:47 UTC and that time, each on the drawing that the cell has at commit e47c958). The route capacitance on each net between leaves, from the core's extraction, is in bench/route_loads.spice, which the model's block runs read: 8.0 fF on the collector, 4.8 fF on gin and 12.6 fF on tap.

Magic extracts no inductance, so the returns that carry RF current are short and wide. Their drawn lengths, as layout/jaslna_core.py prints them when it draws the core, are:

.. list-table::
   :header-rows: 1

   * - Return
     - TopMetal2, length by width (um)
   * - Q1's emitter strap to the bottom vss strap
     - 34.8 by 51
   * - the follower's vss strap to the bottom vss strap
     - 11.9 by 56
   * - the follower's vcc_rf strap to the decoupling's row
     - 59.3 by 22

With 50 pH in series with Q1's emitters at typical and code 5, S21 at 10.6 GHz falls by 1.52 dB on the schematic and by 0.93 dB on the core extracted flat. S11 at 10.6 GHz sits in a null without the inductance (-23.3 dB on the schematic, -24.7 dB extracted) and rises to -11.4 dB and -16.1 dB, by 11.87 dB and 8.60 dB. In the low band, at 4.8 GHz, S21 falls by 0.27 dB and 0.16 dB and S11 rises by 1.27 dB and 1.04 dB. The schematic's figures are from `make emitter-return` and the extracted ones from `signoff sim signoff/jaslna.toml emitter --corner typical`, both on 25 December 2026 at commit e89c927 (05:04 and 05:05 UTC), and each run covers both gain settings. The shifts are read at the band's top edge because the least S21 and the greatest S11 move in frequency when the inductance is added. The extracted core loses less at 10.6 GHz mostly because of its extracted capacitance on Q1's base (67 fF to vss) and on the cascode node (15 fF), which returns to vss outside the added inductance. With every extracted capacitor removed from that run's deck, S21 at 10.6 GHz falls by 1.41 dB (ngspice by hand, same date). These figures are printed, not held to a limit.

Plots
-----

The plots are drawn by doc/plot_datasheet.py (`make datasheet-plots`) from the outputs of the release run named above, at each corner's picked code.

.. figure:: datasheet_s21_s11.png

   S21 and S11 at the pad from 0.5 to 20 GHz, extracted, every corner, full band above and low band below. Each setting's band is shaded.

.. figure:: datasheet_nf.png

   Noise figure at the pad in each setting's band, extracted, every corner.

.. figure:: datasheet_stability.png

   Rollett K and \|Delta\| from 0.5 to 20 GHz in both settings, extracted, every corner.

.. figure:: datasheet_trim.png

   S21 against trim code, at 6.85 GHz in the full band and at 4 GHz in the low band, extracted, every corner. The circles mark the picked codes, and the dashed lines are the trim targets.

.. figure:: datasheet_wake.png

   Wake-up at typical and code 5, extracted: the vcc supply current and Q1's collector current after pd falls at 100 ns.

The drawn leaves, from the GDS that `make layout` writes (`make plots`), with their areas from their own configurations:

.. figure:: layout_gain.png

   jaslna_gain, 17005 um2, with the Rf switch above the left end of the collector bus and Cd over the array.

.. figure:: layout_load.png

   jaslna_load, 932 um2.

.. figure:: layout_buffer.png

   jaslna_buffer, 10482 um2.

.. figure:: layout_dac.png

   jaslna_dac, 2107 um2.

.. figure:: layout_bias.png

   jaslna_bias, 9414 um2.

.. figure:: layout_sleep.png

   jaslna_sleep, 4301 um2.

.. figure:: layout_supply.png

   jaslna_supply, 18880 um2, the header as 30 fingers of 200 um.

.. figure:: layout_decap.png

   jaslna_decap, 45351 um2.
