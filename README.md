# jaslna

jaslna is a 3.1 to 10.6 GHz low-noise amplifier hard macro for IHP SG13G2, for impulse-radio UWB receivers that duty-cycle their front end. The gain stage is an npn13G2 cascode with an rppd resistor fed back from collector to base, which sets a real 50 ohm input (Rf = Rs (1 + |Av|)) while the stage gain hides the resistor's noise. A shunt-peaking rppd load, a bias mirror with a 4-bit trim DAC and an emitter follower complete it. A power-down pin puts it to sleep at tens of nanoamperes, and it wakes into specification within 500 ns. The lowband pin selects a second gain setting for the 3.1 to 4.8 GHz group: hv PMOS switches open one of the two load branches and one of the two feedback branches, which gives 4.0 dB more gain at 4 GHz at the same current at typical, with the input still matched. Every RF figure is taken at the chip's RF pad: the pad and the kit's 2 kV ESD pair sit on rfin in the top-level netlist, and Lin joins them to the core.

Every block is hand-written SPICE on the kit's devices. All eight leaves are drawn from the kit's parametric cells by one KLayout script, which also places them and joins them with straight straps into the hard macro jaslna_core (476.5 um by 388.4 um). The macro's benches simulate that core extracted flat, routes included, and the model's block runs simulate each leaf from its own extraction. spice/jaslna_core.spice is the core's subcircuit, with gin, tap and vcc_rf as pins for the lumped Lin and Lp, and spice/jaslna.spice adds the pad, the ESD pair and both inductors around it.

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

From `signoff run signoff/jaslna.toml --release` on 25 December 2026 (started 00:25 UTC, at commit e47c958, signoff 1.6c), at the typical, slow_cold, fast_hot and slow_hot corners with 16 mismatch samples. Every macro bench simulated jaslna_core extracted flat from build/gds/jaslna_core.gds, routes included, and the model's block runs simulated each leaf from its own extraction. Every RF row is taken at the chip's RF pad, through the pad's 31 fF and the kit's 2 kV ESD pair, at the code that the trim procedure picks at each corner in each setting. The run passed all 45 spec rows, caught four of the five faults and ended SIGNOFF FAIL, because the release admits no open item and the fifth fault, the ESD pair on the core's side of Lin, stands in signoff/pending as a listed miss. The datasheet, doc/datasheet.rst, gives the electrical characteristics from the same run as min, typical and max, with its plots. The last column gives the worst figure of the release run of 24 December, 18:47 UTC (commit 9d2f146), with four leaves drawn and the routes between leaves as estimated wire loads.

### Full band (lowband low)

| Row | Limit | Worst, drawn core | Where | Before, four leaves drawn |
|---|---|---|---|---|
| Gain of a 6.85 GHz tone after wake-up, typical | at least 9 dB | 12.82 dB | typical | 12.84 dB |
| Gain of a 6.85 GHz tone after wake-up | at least 9 dB | 12.77 dB | slow_hot | 12.71 dB |
| S21, least from 3.1 to 10.6 GHz | at least 9 dB | 12.64 dB | typical | 12.54 dB |
| S11, greatest in band | at most -8 dB | -11.79 dB | slow_cold | -11.69 dB |
| S11 at the pad, greatest in band (own row) | at most -10 dB | -11.79 dB | slow_cold | -11.69 dB |
| NF, greatest in band | at most 5 dB | 3.38 dB | slow_hot | 3.42 dB |
| Gain flatness (printed) |  | 0.35 dB | fast_hot | 0.23 dB |
| Rollett K, least from 0.5 to 20 GHz | above 1 | 18.3 | fast_hot | 19.3 |
| \|Delta\|, greatest from 0.5 to 20 GHz | below 1 | 0.50 | fast_hot | 0.50 |
| S21 at 6.85 GHz after trim, less typical | within 1 dB | 0.15 dB | slow_cold | 0.16 dB |
| The same over 16 mismatch samples at every corner (own row) | within 1 dB | 0.30 dB | fast_hot | 0.25 dB |
| S21 at code 5 before trim, less typical (printed) |  | -0.98 dB | slow_hot | -1.02 dB |
| Code picked at typical (own row) | 5 | 5 | typical | 5 |
| Settling to 2% after enable | at most 500 ns | 294 ns | slow_cold | 299 ns |
| Sleep supply current | at most 5 uA | 0.071 uA | fast_hot | 0.075 uA |
| Power, enable on, code 5 | at most 24 mW | 21.6 mW | typical | 21.7 mW |
| Highest Vce of any HBT | at most 1.5 V | 1.14 V | slow_cold | 1.13 V |
| Lowest Vce of any HBT while awake, codes 0, 5 and 15 (own row) | at least 0.4 V | 0.418 V | slow_cold | 0.417 V |
| Q1 current overshoot at wake-up (own row) | at most 100% | 0.6% | slow_hot | 12.3% |
| Highest HBT base voltage in sleep | at most 0.1 V | 0.029 V | slow_hot | 0.030 V |
| Highest Vce of any HBT with a -6 dBm tone at 6.85 GHz (own row) | at most 1.5 V | 1.37 V | fast_hot | 1.37 V |
| Compression of that tone (printed) |  | 13.7 dB | slow_cold | 13.7 dB |
| Peak at the pad with that tone (printed) |  | 0.22 V | slow_cold | 0.20 V |
| Model against the extracted macro, \|S21 difference\| at 6.85 GHz | at most 0.5 dB | 0.023 dB | fast_hot | 0.060 dB |
| Model's wake-up delay less the transistors', in % of theirs (own row) | 0 to 20% | 9.8% | slow_cold | 10.3% |
| Bias current step between adjacent codes, through the pins (own row) | at least 0.5 LSB | 0.84 LSB | slow_hot | 0.84 LSB |
| LU.b violations, own script, every drawn leaf and the core | 0 | 0 |  | 0 |
| Wide-line spacing violations, own script | 0 | 0 |  | 0 |
| IIP3, two tones (printed) |  | -10.7 dBm | typical | -10.3 dBm |
| Input P1dB (printed) |  | -20.2 dBm | typical | -19.9 dBm |
| Shift of S21 at 10.6 GHz with 50 pH in Q1's emitter return, code 5 (printed, later run) |  | -0.93 dB | typical | |
| Shift of S11 at 10.6 GHz with the same (printed, later run) |  | 8.60 dB | typical | |
| Stretch: S11 at most -10 dB | | -11.79 dB, met | slow_cold | -11.69 dB, met |
| Stretch: NF at most 4 dB | | 3.38 dB, met | slow_hot | 3.42 dB, met |

### Low band (lowband high, own rows)

| Row | Limit | Worst, drawn core | Where | Before, four leaves drawn |
|---|---|---|---|---|
| S21, least from 3.1 to 4.8 GHz | at least 16 dB | 16.54 dB | slow_hot | 16.68 dB |
| S11, greatest from 3.1 to 4.8 GHz | at most -10 dB | -11.62 dB | slow_cold | -11.67 dB |
| NF, greatest from 3.1 to 4.8 GHz | at most 3 dB | 2.71 dB | slow_hot | 2.71 dB |
| Rollett K, least from 0.5 to 20 GHz | above 1 | 17.5 | fast_hot | 16.2 |
| \|Delta\|, greatest from 0.5 to 20 GHz | below 1 | 0.47 | fast_hot | 0.47 |
| S21 at 4 GHz after the low band's trim, less its typical value | within 1 dB | 0.22 dB | slow_cold | 0.15 dB |
| The same over 16 mismatch samples at every corner | within 1 dB | -0.28 dB | fast_hot | -0.24 dB |
| Code picked at typical | 5 | 5 | typical | 5 |
| Code picked at slow_hot over 16 samples | at most 13 | 13 | slow_hot | 13 |
| S11 at 3.1 GHz at each seed's code, 16 samples at every corner (printed) |  | -10.80 dB | slow_cold | -10.73 dB |
| Settling to 2% after enable | at most 500 ns | 341 ns | slow_cold | 360 ns |
| Lowest Vce of any HBT while awake, codes 0, 5 and 15 | at least 0.4 V | 0.417 V | slow_cold | 0.416 V |
| Highest Vce of any HBT, sleep, wake-up and operation | at most 1.5 V | 1.14 V | slow_hot | 1.13 V |
| Power, enable on, code 5 | at most 24 mW | 21.6 mW | typical | 21.7 mW |
| Sleep supply current | at most 5 uA | 0.073 uA | fast_hot | 0.078 uA |
| Highest HBT base voltage in sleep | at most 0.1 V | 0.028 V | slow_hot | 0.029 V |
| Highest Vce with a -9.5 dBm tone at 4 GHz | at most 1.5 V | 1.43 V | fast_hot | 1.44 V |
| Model against the extracted macro, \|S21 difference\| at 4 GHz | at most 0.5 dB | 0.056 dB | fast_hot | 0.023 dB |
| Model's wake-up delay less the transistors', in % of theirs | 0 to 20% | 9.9% | slow_cold | 9.8% |
| Gain 200 ns after lowband and trim change together, less the new setting's S21, both directions | within 0.5 dB | -0.087 dB | slow_cold | -0.082 dB |
| Highest Vce of any HBT during that change | at most 1.5 V | 1.06 V | slow_cold | 1.06 V |
| Flatness from 3.1 to 4.8 GHz (printed) |  | 0.17 dB | slow_cold | 0.15 dB |
| S21 at 6.85 GHz (printed) |  | 16.53 dB | fast_hot | 16.63 dB |
| S21 at 10.6 GHz (printed) |  | 15.53 dB | slow_hot | 15.70 dB |
| Error that one code for both settings would leave at 4 GHz (printed) |  | -0.85 dB | slow_hot | -0.96 dB |
| Compression at -9.5 dBm (printed) |  | 13.7 dB | slow_cold | 13.7 dB |
| IIP3, two tones at 4.00 and 4.05 GHz (printed) |  | -13.5 dBm | typical | -13.3 dBm |
| Shift of S21 at 4.8 GHz with 50 pH in Q1's emitter return, code 5 (printed, later run) |  | -0.16 dB | typical | |
| Shift of S11 at 4.8 GHz with the same (printed, later run) |  | 1.04 dB | typical | |

The four emitter-return rows come from a later run, `signoff sim signoff/jaslna.toml emitter --corner typical` on 25 December 2026, 05:05 UTC, at commit e89c927, on the core extracted flat in both gain settings. By then the bench read S21 and S11 at the band's top edge, because the band's least S21 and greatest S11 fall at other frequencies once the 50 pH is added. The release run printed the shifts of those extremes instead (-0.64 and -0.05 dB in the full band, -0.16 and -0.21 dB in the low band). The datasheet gives the schematic's figures beside these.

The trim procedure picks these codes in the full band (6.85 GHz, target 12.84 dB, S21 at typical and code 5 at the pad) and the low band (4 GHz, target 16.58 dB, 0.07 dB under typical's 16.65 dB at code 5, so that the weakest seed at slow_hot keeps two codes of range):

| Corner | Full band | Low band | Full band over 16 samples | Low band over 16 samples |
|---|---|---|---|---|
| typical | 5 | 5 | 2 to 6 | 2 to 6 |
| slow_cold | 5 | 5 | 2 to 6 | 2 to 6 |
| fast_hot | 6 | 6 | 3 to 7 | 2 to 7 |
| slow_hot | 7 | 11 | 4 to 9 | 7 to 13 |

Before trim, S21 at code 5 spreads from 12.15 to 14.41 dB over the samples at typical in the full band, and from 16.03 to 18.01 dB at 4 GHz in the low band, wider than with four leaves drawn (12.39 to 13.37 dB); the trim brings every sample within 0.30 dB of its target. With one code for both settings, the low band would sit 0.85 dB under its typical value at slow_hot, which is why the tester records two codes. With iref 25% low or high, the trim still trims in both settings at every corner (printed rows, error -0.54 to +0.27 dB, codes 3 to 15), which is the reference tolerance that the datasheet states.

The input is matched at the pad by Lin at 0.78 nH (Q 10), Rfa at 700 ohm and Rfb at 1.03 kohm (1.23 kohm with its switch at typical). The margins at the pad on the drawn core are 1.79 dB on the full band's S11 (own -10 dB row), 1.62 dB on the low band's S11 and 0.54 dB on the low band's S21. The model's S21 comes from block runs at each corner (bench/model.tcl), which see the same pad and pair and the route capacitance between leaves from the core's extraction (bench/route_loads.spice), never from the whole macro. Its wake-up delay is that of one block run of the waking macro times 1.1, so a chip timed from the model never samples early. The largest RF input that the datasheet allows is -6 dBm in the full band and -9.5 dBm in the low band, set by the follower's sink, whose Vce reaches 1.37 V and 1.43 V there at fast_hot. CI's planted faults are a sleep-sequencing slip in the core's schematic and its drawn route (caught by the wake overshoot row), a cut substrate-tie ring (caught by the LU.b count), crossed trim-bit buffers and switch gates driven in the wrong phase, both in the sleep leaf's schematic and its drawing (caught by the bias step row of the model bench and by the low band's S21 row), and the ESD pair joined on the core's side of Lin, which the drawn core no longer fails (-11.35 dB at slow_hot in its fault run, against the -10 dB row) and which stands in signoff/pending as a listed miss. The crossings ran on the same drawn core (`make crossings`, 25 December, 05:09 UTC, commit 8d320eb), where the low band's lowest Vce at code 15 misses 0.4 V at two hot crossings at 1.71 V (0.289 V and 0.343 V), and Lin's Q at 5 takes the low band's NF at slow_hot 0.005 dB over its row. All three stand in signoff/pending.

## Layout

`make layout` runs layout/jaslna_layout.py in KLayout and writes build/gds/CELL.gds for each leaf and for jaslna_core (`make layout LEAF=jaslna_gain` draws one). Each cell is drawn by the file of its own name beside its netlist (layout/jaslna_buffer.py draws spice/jaslna_buffer.spice), over layout/drawing.py, which holds the layers, vias, substrate ties, straps and the kit's device call that they share. jaslna_core places the eight leaves and joins them with straight straps on Metal3 to TopMetal2, with no router. The signal runs along the bottom row from gin at the left edge to rfout at the right edge, the collector strap is 32 um to the load and 68 um to the follower, vcc_rf runs as a TopMetal2 rail under the decoupling, vss along the left, bottom and right edges and vcc along the top. `make lef` writes the core's LEF abstract to build/lef/jaslna_core.lef, and xschem/jaslna_core.sym is its symbol, with pins in the subcircuit's port order. `make layout-diff REF=commit` draws that commit's layout in a temporary worktree and XORs every layer of every cell against the current build, printing the differing shapes and labels per cell and layer. It fails on any difference, on a cell found in one build only and on a shape it cannot read, so a redraw states what it changed. The split of the script into these files changed no shape: against commit e47c958 every one of the 279 cell layers gives 0 differences. Each drawn cell has a configuration of its own (signoff/CELL.toml) with zero DRC errors, an LVS match and one row on that cell alone; the core's also checks its LEF. The figures are from `signoff run` on each configuration between 24 December 2026, 22:47 UTC and 25 December, 00:28 UTC, each on the drawing that the cell has at commit e47c958; CI repeats them on every landing.

| Cell | Area | Extracted wiring | Row | Limit | Worst |
|---|---|---|---|---|---|
| jaslna_core | 185088 um2 | 3158 fF | S21 at 6.85 GHz with lumped Lin and Lp, code 5, no trim | at least 9 dB | 11.94 dB, slow_hot |
| jaslna_gain | 17005 um2 | 163 fF | S21 into a bench load at 6.85 GHz, no trim | at least 10.9 dB | 13.65 dB, slow_hot |
| jaslna_load | 932 um2 | 60 fF | full band's DC resistance | 27 to 37 ohm | 28.7 ohm, fast_hot |
| jaslna_buffer | 10482 um2 | 142 fF | gain from col to out at 6.85 GHz | at least -1.9 dB | -2.83 dB, slow_hot, missed (signoff/pending) |
| jaslna_dac | 2107 um2 | 216 fF | smallest code step, 16 samples | at least 0.5 of Inom/8 | 0.85, slow_hot |
| jaslna_bias | 9414 um2 | 321 fF | mirror ratio error, 16 samples | at most 3% | 1.54%, slow_cold |
| jaslna_sleep | 4301 um2 | 111 fF | pd to clamp_base delay | 10 to 100 ns | 24.9 ns, fast_hot |
| jaslna_supply | 18880 um2 | 1674 fF | header drop at 16 mA | at most 50 mV | 33.7 mV, slow_hot |
| jaslna_decap | 45351 um2 | 65 fF | capacitance | at least 45 pF | 46.5 pF, fast_hot |

Of the core's 3158 fF, the eight leaves' own extractions hold 2752 fF, so about 406 fF is in the routes between leaves. The follower's row is missed after three recorded attempts (signoff/attempts/buffer_gain-1.txt to -3.txt) and is given out of reach with those records (doc/failures.rst says why), so signoff/jaslna_buffer.toml ends SIGNOFF OPEN with the row printed as unmet; every other configuration ends SIGNOFF PASS.

![jaslna_core](doc/layout_core.png)

The leaves' pictures are doc/layout_CELL.png, drawn from the GDS by layout/plot_layout.py (`make plots`).

## Use

The main job runs every testbench of the macro at the typical corner, in both gain settings where a bench has low-band rows (signoff runs a bench once for each lowband value that its rows name):

    make typical

The benches run side by side, as many at a time as the machine has cores. `make typical JOBS=2` runs two at a time, and a `-j` option given to make overrides JOBS.

The tests are what CI runs (`.ci/run` installs the packages first):

    make test

`make test` draws the layout and the core's LEF abstract, then runs side by side the tcltest suites of the trim procedure and of the benches' measurements, the pytest checks (measurement code, rule script, plot script, route loads, the core's xschem symbol, the layout comparison, the layout run's refusal of an unknown leaf and its own temp folder, the rf bench run from a path with capitals), the model's Icarus testbench (`make model`) and `signoff run` on each configuration in signoff/. It prints every log whole once all have ended, then signoff/pending.

After a whole run, `make datasheet-plots` draws the datasheet's plots from build/signoff/jaslna, and `make model-params` copies the model's parameter files of the four corners into model/params/.

`make -k -j8 crossings` runs the trim, rf and wake benches, in both settings, at five crossings of the specification's ranges that the locked corners leave out, and the rf bench at thirteen cases of the application circuit (pad and ESD pair 15% light and heavy, Lin with 30 fF at each end, Lin's inductance 5% and 10% short and long, its Q at 7 and 5), from crossings/jaslna_crossings.toml. With -j3 it takes about 12 minutes. CI does not run it. doc/crossings.rst records its figures.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT, KLayout 0.30 with its Python module, Magic and Netgen (which signoff runs), xschem for the symbol's test, Icarus Verilog 13 for the model, tclsh 8.6, GNU patch and Python 3 with scikit-rf, matplotlib and pytest.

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

These are the pins of the macro with its application circuit (spice/jaslna.spice). The drawn core, jaslna_core, has gin in place of rfin, and tap and vcc_rf for the lumped Lp; the datasheet's Hard macro section gives each pin's metal and place on the core's edge.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file, and the top level jaslna.spice; spice/dac_units.py types out the DAC's unit array and holds its placement |
| bench/ | ngspice decks (wake, iip3, the core's S21 and one for each leaf), Tcl command testbenches (function, rf, trim, overdrive, model, switch, emitter), the route loads between leaves for the model's block runs (bench/route_loads.spice, written by layout/route_loads.py) and the tcltest cases of their measurements |
| model/ | the real-number SystemVerilog model, its Icarus testbench and probe, and the parameter files of the four corners |
| layout/ | the drawing of each leaf and of the core (one file a cell), what they share (drawing.py), the KLayout driver (jaslna_layout.py), the layout comparison (layout_diff.py), the LEF writer, the route-load writer, the own rule script (LU.b and wide-line spacing) and the plot script |
| xschem/ | the hand-written symbol of jaslna_core |
| trim/ | the production trim procedure and its tcltest suite |
| measure/ | S-parameter, stability and noise-figure measurement code, and the composition of the model's parameters from block two-ports |
| signoff/ | the configurations, the locked limits (copies), the pending list, and in attempts/ the records of three attempts at the low band's lowest Vce before the cascode bias was changed and three at the follower's own gain row |
| crossings/ | the configuration of the crossings, outside CI |
| tests/ | pytest checks, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet with its plots and plot script, design review table, design failure notes, crossings record and layout pictures |
