# jaslna

jaslna is a 3.1 to 10.6 GHz low-noise amplifier hard macro for IHP SG13G2, for impulse-radio UWB receivers that duty-cycle their front end. The gain stage is an npn13G2 cascode with an rppd resistor fed back from collector to base, which sets a real 50 ohm input (Rf = Rs (1 + |Av|)) while the stage gain hides the resistor's noise. A shunt-peaking rppd load, a bias mirror with a 4-bit trim DAC and an emitter follower complete it. A power-down pin puts it to sleep at tens of nanoamperes, and it wakes into specification within 500 ns. The lowband pin selects a second gain setting for the 3.1 to 4.8 GHz group: hv PMOS switches open one of the two load branches and one of the two feedback branches, which gives 4.0 dB more gain at 4 GHz at the same current at typical, with the input still matched. Every RF figure is taken at the chip's RF pad: the pad and the kit's 2 kV ESD pair sit on rfin in the top-level netlist, and Lin joins them to the core.

Every block is hand-written SPICE on the kit's devices. The gain stage, the trim DAC, the bias mirror and the decoupling are drawn from the kit's parametric cells by one KLayout script, and the macro's benches simulate their extracted netlists. The load, the follower, the sleep logic and the supply header are still simulated from their schematics.

```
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
```

## Results

From `make signoff` on 24 December 2026 (17:42 UTC, at commit 9d2f146), which ran `signoff run signoff/jaslna.toml` (signoff 1.6c) at the typical, slow_cold, fast_hot and slow_hot corners with 16 mismatch samples, and from `signoff run signoff/jaslna.toml --release` on the same commit (18:47 UTC), which ended SIGNOFF PASS with the same spec table. The macro's figures are from the extracted core: jaslna_gain, jaslna_dac, jaslna_bias and jaslna_decap are extracted from build/gds, and the other leaves are schematic. Every RF row is taken at the chip's RF pad, through the pad's 31 fF and the kit's 2 kV ESD pair, at the code that the trim procedure picks at each corner in each setting. The run passed all 45 spec rows and caught all five faults. The datasheet, doc/datasheet.rst, gives the electrical characteristics from the same run as min, typical and max, with its plots. The last column gives the figure at the macro's pin, before the pad and the pair were added, from the `make signoff` run of 24 December, 12:38 UTC.

### Full band (lowband low)

| Row | Limit | Worst, at the pad | Where | Before, at the pin |
|---|---|---|---|---|
| Gain of a 6.85 GHz tone after wake-up, typical | at least 9 dB | 12.84 dB | typical | 12.73 dB |
| Gain of a 6.85 GHz tone after wake-up | at least 9 dB | 12.71 dB | slow_hot | 12.73 dB |
| S21, least from 3.1 to 10.6 GHz | at least 9 dB | 12.54 dB | slow_hot | 12.31 dB |
| S11, greatest in band | at most -8 dB | -11.69 dB | slow_cold | -10.54 dB |
| S11 at the pad, greatest in band (own row) | at most -10 dB | -11.69 dB | slow_cold | |
| NF, greatest in band | at most 5 dB | 3.42 dB | slow_hot | 3.26 dB |
| Gain flatness (printed) | | 0.23 dB | fast_hot | 0.70 dB |
| Rollett K, least from 0.5 to 20 GHz | above 1 | 19.3 | fast_hot | 15.5 |
| \|Delta\|, greatest from 0.5 to 20 GHz | below 1 | 0.50 | fast_hot | 0.50 |
| S21 at 6.85 GHz after trim, less typical | within 1 dB | 0.16 dB | slow_cold | 0.18 dB |
| The same over 16 mismatch samples at every corner (own row) | within 1 dB | 0.25 dB | slow_cold | 0.25 dB |
| S21 at code 5 before trim, less typical (printed) | | -1.02 dB | slow_hot | -1.12 dB |
| Code picked at typical (own row) | 5 | 5 | typical | |
| Settling to 2% after enable | at most 500 ns | 299 ns | slow_cold | 298 ns |
| Sleep supply current | at most 5 uA | 0.075 uA | fast_hot | 0.075 uA |
| Power, enable on, code 5 | at most 24 mW | 21.7 mW | typical | 21.7 mW |
| Highest Vce of any HBT | at most 1.5 V | 1.13 V | slow_cold | 1.13 V |
| Lowest Vce of any HBT while awake, codes 0, 5 and 15 (own row) | at least 0.4 V | 0.417 V | slow_cold | 0.417 V |
| Q1 current overshoot at wake-up (own row) | at most 100% | 12.3% | fast_hot | 12.7% |
| Highest HBT base voltage in sleep | at most 0.1 V | 0.030 V | slow_hot | 0.030 V |
| Highest Vce of any HBT with a -6 dBm tone at 6.85 GHz (own row) | at most 1.5 V | 1.37 V | fast_hot | 1.36 V |
| Compression of that tone (printed) | | 13.7 dB | slow_cold | 13.8 dB |
| Peak at the pad with that tone (printed) | | 0.20 V | slow_cold | |
| Model against the extracted macro, \|S21 difference\| at 6.85 GHz | at most 0.5 dB | 0.060 dB | slow_hot | 0.023 dB |
| Model's wake-up delay less the transistors', in % of theirs (own row) | 0 to 20% | 10.3% | fast_hot | 10.4% |
| Bias current step between adjacent codes, through the pins (own row) | at least 0.5 LSB | 0.84 LSB | slow_hot | 0.84 LSB |
| LU.b violations, own script, every drawn leaf | 0 | 0 | | 0 |
| Wide-line spacing violations, own script | 0 | 0 | | 0 |
| IIP3, two tones (printed) | | -10.3 dBm | typical | -10.2 dBm |
| Input P1dB (printed) | | -19.9 dBm | typical | -19.8 dBm |
| Stretch: S11 at most -10 dB | | -11.69 dB, met | slow_cold | -10.54 dB, met |
| Stretch: NF at most 4 dB | | 3.42 dB, met | slow_hot | 3.26 dB, met |

### Low band (lowband high, own rows)

| Row | Limit | Worst, at the pad | Where | Before, at the pin |
|---|---|---|---|---|
| S21, least from 3.1 to 4.8 GHz | at least 16 dB | 16.68 dB | typical | 16.10 dB |
| S11, greatest from 3.1 to 4.8 GHz | at most -10 dB | -11.67 dB | slow_cold | -10.04 dB |
| NF, greatest from 3.1 to 4.8 GHz | at most 3 dB | 2.71 dB | slow_hot | 2.57 dB |
| Rollett K, least from 0.5 to 20 GHz | above 1 | 16.2 | fast_hot | 13.3 |
| \|Delta\|, greatest from 0.5 to 20 GHz | below 1 | 0.47 | fast_hot | 0.47 |
| S21 at 4 GHz after the low band's trim, less its typical value | within 1 dB | 0.15 dB | slow_cold | -0.19 dB |
| The same over 16 mismatch samples at every corner | within 1 dB | -0.24 dB | slow_cold | -0.22 dB |
| Code picked at typical | 5 | 5 | typical | |
| Code picked at slow_hot over 16 samples | at most 13 | 13 | slow_hot | |
| S11 at 3.1 GHz at each seed's code, 16 samples at every corner (printed) | | -10.73 dB | slow_cold | |
| Settling to 2% after enable | at most 500 ns | 360 ns | slow_cold | 360 ns |
| Lowest Vce of any HBT while awake, codes 0, 5 and 15 | at least 0.4 V | 0.416 V | slow_cold | 0.416 V |
| Highest Vce of any HBT, sleep, wake-up and operation | at most 1.5 V | 1.13 V | slow_hot | 1.13 V |
| Power, enable on, code 5 | at most 24 mW | 21.7 mW | typical | 21.7 mW |
| Sleep supply current | at most 5 uA | 0.078 uA | fast_hot | 0.078 uA |
| Highest HBT base voltage in sleep | at most 0.1 V | 0.029 V | slow_hot | 0.029 V |
| Highest Vce with a -9.5 dBm tone at 4 GHz | at most 1.5 V | 1.44 V | fast_hot | 1.42 V |
| Model against the extracted macro, \|S21 difference\| at 4 GHz | at most 0.5 dB | 0.023 dB | fast_hot | 0.011 dB |
| Model's wake-up delay less the transistors', in % of theirs | 0 to 20% | 9.8% | slow_hot | 10.0% |
| Gain 200 ns after lowband and trim change together, less the new setting's S21, both directions | within 0.5 dB | -0.082 dB | slow_cold | -0.089 dB |
| Highest Vce of any HBT during that change | at most 1.5 V | 1.06 V | slow_cold | 1.06 V |
| Flatness from 3.1 to 4.8 GHz (printed) | | 0.15 dB | slow_cold | 0.63 dB |
| S21 at 6.85 GHz (printed) | | 16.63 dB | fast_hot | 15.48 dB |
| S21 at 10.6 GHz (printed) | | 15.70 dB | slow_hot | 14.40 dB |
| Error that one code for both settings would leave at 4 GHz (printed) | | -0.96 dB | slow_hot | -0.70 dB |
| Compression at -9.5 dBm (printed) | | 13.7 dB | slow_cold | 13.3 dB |
| IIP3, two tones at 4.00 and 4.05 GHz (printed) | | -13.3 dBm | typical | -13.0 dBm |

The trim procedure picks these codes in the full band (6.85 GHz, target 12.86 dB) and the low band (4 GHz, target 16.75 dB), each target being S21 at typical and code 5 at the pad:

| Corner | Full band | Low band | Full band over 16 samples | Low band over 16 samples |
|---|---|---|---|---|
| typical | 5 | 5 | 4 to 6 | 4 to 6 |
| slow_cold | 5 | 5 | 4 to 6 | 4 to 6 |
| fast_hot | 6 | 6 | 5 to 7 | 5 to 7 |
| slow_hot | 7 | 12 | 6 to 8 | 9 to 13 |

Before trim, S21 at code 5 spreads from 12.39 to 13.37 dB over the samples at typical in the full band, and from 16.32 to 17.22 dB at 4 GHz in the low band. With one code for both settings, the low band would sit 0.69 to 0.97 dB under its target at slow_hot over the samples, which is why the tester records two codes. With iref 25% low or high, the trim still trims in both settings at every corner (printed rows, error -0.66 to +0.20 dB, codes 3 to 15), which is the reference tolerance that the datasheet states.

The input is matched at the pad by Lin at 0.78 nH (Q 10), Rfa at 700 ohm and Rfb at 1.03 kohm (1.23 kohm with its switch at typical). The Rf switch's well is tied to vcc_rf, so the open switch no longer couples the collector to Rfb, which gave the low band 0.5 to 0.9 dB more gain and a flat response. The margins at the pad are 1.69 dB on the full band's S11 (own -10 dB row), 1.67 dB on the low band's S11 and 0.68 dB on the low band's S21. The model's S21 comes from block runs at each corner (bench/model.tcl), which see the same pad and pair, never from the whole macro. Its wake-up delay is that of one block run of the waking macro times 1.1, so a chip timed from the model never samples early. The largest RF input that the datasheet allows is -6 dBm in the full band and -9.5 dBm in the low band, set by the follower's sink, whose Vce reaches 1.37 V and 1.44 V there at fast_hot. CI's planted faults are a sleep-sequencing slip (caught by the wake overshoot row), a cut substrate-tie ring (caught by the LU.b count), crossed trim-bit buffers (caught by the bias step row of the model bench), switch gates driven in the wrong phase (caught by the low band's S21 row) and the ESD pair joined on the core's side of Lin (caught by the full band's own S11 row at the pad, -8.93 dB at slow_hot).

## Drawn leaves

`make layout` runs layout/jaslna_layout.py in KLayout and writes build/gds/LEAF.gds. Each drawn leaf has a configuration of its own (signoff/LEAF.toml) with zero DRC errors, an LVS match and one row on that block alone. The figures are from the `make signoff` run of 24 December 2026, 17:42 UTC (commit 9d2f146), where each ended SIGNOFF PASS. jaslna_gain was redrawn with the new Rfa and Rfb and its switch's well tie as a vcc_rf pin.

| Leaf | Area | Extracted wiring | Row | Limit | Worst |
|---|---|---|---|---|---|
| jaslna_gain | 17385 um2 | 163 fF | S21 into a bench load at 6.85 GHz, no trim | at least 10.9 dB | 13.65 dB, slow_hot |
| jaslna_dac | 2107 um2 | 216 fF | smallest code step, 16 samples | at least 0.5 of Inom/8 | 0.85, slow_hot |
| jaslna_bias | 9414 um2 | 321 fF | mirror ratio error, 16 samples | at most 3% | 1.54%, slow_cold |
| jaslna_decap | 45351 um2 | 65 fF | capacitance | at least 45 pF | 46.5 pF, fast_hot |

![jaslna_gain](doc/layout_gain.png)
![jaslna_dac](doc/layout_dac.png)
![jaslna_bias](doc/layout_bias.png)
![jaslna_decap](doc/layout_decap.png)

The pictures are drawn from the GDS by layout/plot_layout.py (`make plots`).

## Use

The main job runs every testbench of the macro at the typical corner, in both gain settings where a bench has low-band rows (signoff runs a bench once for each lowband value that its rows name):

    make typical

The benches run side by side, as many at a time as the machine has cores. `make typical JOBS=2` runs two at a time, and a `-j` option given to make overrides JOBS.

The tests are what CI runs (`.ci/run` installs the packages first):

    make test

`make test` runs the tcltest suites of the trim procedure and of the benches' measurements, the pytest checks of the measurement code, the rule script and the plot script, and the model's Icarus testbench (`make model`). It then draws the layout, runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

After a whole run, `make datasheet-plots` draws the datasheet's plots from build/signoff/jaslna, and `make model-params` copies the model's parameter files of the four corners into model/params/.

`make -k -j8 crossings` runs the trim, rf and wake benches, in both settings, at five crossings of the specification's ranges that the locked corners leave out, and the rf bench at five cases of the application circuit (pad and ESD pair 15% light and heavy, Lin with 30 fF at each end), from crossings/jaslna_crossings.toml. CI does not run it. doc/crossings.rst records its figures.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT, KLayout 0.30 with its Python module, Icarus Verilog 13 for the model, tclsh 8.6 and Python 3 with scikit-rf, matplotlib and pytest.

## Ports

| Pin | Direction | Function |
|---|---|---|
| rfin | input | RF input at the chip's RF pad, 50 ohm, with the pad's ESD pair; AC-coupled inside |
| rfout | output | RF output into 50 ohm with 150 fF, AC-coupled inside |
| vcc | supply | 1.8 V +-5% |
| vss | ground | ground and substrate |
| iref | input | 50 uA at 27 C, PTAT, into the pin, compliance 0.5 V to vcc; it must flow whenever pd is low |
| pd | input | high puts the macro to sleep |
| trim[3:0] | input | bias trim code, binary, 5 is nominal; the bias is Inom (3 + code) / 8 |
| lowband | input | high selects the gain setting for the 3.1 to 4.8 GHz group, low the full band; the chip applies the low band's own trim code with it |

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file, and the top level jaslna.spice; spice/dac_units.py types out the DAC's unit array and holds its placement |
| bench/ | ngspice decks (wake, iip3 and one for each drawn leaf), Tcl command testbenches (function, rf, trim, overdrive, model, switch) and the tcltest cases of their measurements |
| model/ | the real-number SystemVerilog model, its Icarus testbench and probe, and the parameter files of the four corners |
| layout/ | the KLayout script that draws the core, the own rule script (LU.b and wide-line spacing) and the plot script |
| trim/ | the production trim procedure and its tcltest suite |
| measure/ | S-parameter, stability and noise-figure measurement code, and the composition of the model's parameters from block two-ports |
| signoff/ | the configurations, the locked limits (copies), the pending list, and in attempts/ the records of three attempts at the low band's lowest Vce before the cascode bias was changed |
| crossings/ | the configuration of the crossings, outside CI |
| tests/ | pytest checks, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet with its plots and plot script, design review table, design failure notes, crossings record and layout pictures |
