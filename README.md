# jaslna

jaslna is a 3.1 to 10.6 GHz low-noise amplifier hard macro for IHP SG13G2, for impulse-radio UWB receivers that duty-cycle their front end. The gain stage is an npn13G2 cascode with an rppd resistor fed back from collector to base, which sets a real 50 ohm input (Rf = Rs (1 + |Av|)) while the stage gain hides the resistor's noise. A shunt-peaking rppd load, a bias mirror with a 4-bit trim DAC and an emitter follower complete it. A power-down pin puts it to sleep at tens of nanoamperes, and it wakes into specification within 500 ns.

This is the first cut: every block is hand-written SPICE on the kit's devices, simulated as a schematic. No block is drawn yet.

```
 vcc ─────────────┬───────────────────────────────────────────┐
                  │ jaslna_supply: 6000 um hv PMOS header,     │
                  │ iref soft start, rail discharge, 51 pF     │
                  └── vcc_rf ─────┬────────────────┬───────────┘
                                  Lp 0.25 nH        │
                                  │                 │
                             jaslna_load (RL)       │
                                  │ col             │
 rfin ── Lin 0.4 nH ──── jaslna_gain ──────────────┴── jaslna_buffer ── rfout
                          Cin, Q1/Q2, Rf + Cf          Q3 follower, Q4 sink, Cout
                                  │ vbias, vb2          │ vb3
 iref, pd, trim[3:0] ──── jaslna_bias ─────────────────┘
                          DAC, Qb mirror, cascode and sink bias, pd buffers and sleep sequence
```

## Results

From `signoff run signoff/jaslna.toml` (signoff 1.6c) on 24 December 2026, at the typical, slow_cold, fast_hot and slow_hot corners and 16 mismatch samples. Every figure is from the schematic, because no layout is drawn yet. RF rows are taken at the code that the trim procedure picks at each corner. The verdict of that run is SIGNOFF OPEN: every binding row that has a bench is met, and the open items are listed in signoff/pending.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| Gain of a 6.85 GHz tone after wake-up, typical | at least 9 dB | 11.65 dB | typical |
| Gain of a 6.85 GHz tone after wake-up | at least 9 dB | 10.95 dB | slow_hot |
| S21, least from 3.1 to 10.6 GHz | at least 9 dB | 10.70 dB | slow_hot |
| S11, greatest in band | at most -8 dB | -9.78 dB | slow_hot |
| NF, greatest in band | at most 5 dB | 3.76 dB | slow_hot |
| Gain flatness (printed) | | 0.65 dB | fast_hot |
| Rollett K, least from 0.5 to 20 GHz | above 1 | 8.1 | slow_hot |
| \|Delta\|, greatest from 0.5 to 20 GHz | below 1 | 0.66 | fast_hot |
| S21 at 6.85 GHz after trim, less typical | within 1 dB | -0.72 dB | slow_hot |
| The same over 16 mismatch samples | within 1 dB | -0.10 dB | typical |
| S21 at code 8 before trim, less typical (printed) | | -1.68 dB | slow_hot |
| Settling to 2% after enable | at most 500 ns | 280 ns | slow_cold |
| Sleep supply current | at most 5 uA | 0.074 uA | fast_hot |
| Power, enable on | at most 24 mW | 19.2 mW | typical |
| Highest Vce of any HBT | at most 1.5 V | 1.17 V | slow_cold |
| Highest HBT base voltage in sleep | at most 0.1 V | 0.030 V | slow_hot |
| IIP3, two tones (printed) | | -8.7 dBm | typical |
| Stretch: S11 at most -10 dB | | -9.78 dB, missed | slow_hot |
| Stretch: NF at most 4 dB | | 3.76 dB, met | slow_hot |

The model agreement and the two own layout rules are not measured yet. They stand in signoff/pending with everything else not yet built.

## Use

The main job runs every testbench at the typical corner:

    make typical

The tests are what CI runs (`.ci/run` installs the packages first):

    make test

`make test` runs the trim procedure's tcltest suite, the measurement code's pytest checks, `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT, tclsh 8.6 and Python 3 with scikit-rf and pytest.

## Ports

| Pin | Direction | Function |
|---|---|---|
| rfin | input | RF input, 50 ohm, AC-coupled inside |
| rfout | output | RF output into 50 ohm with 150 fF, AC-coupled inside |
| vcc | supply | 1.8 V +-5% |
| vss | ground | ground and substrate |
| iref | input | 50 uA at 27 C, PTAT, into the pin, compliance 0.5 V to vcc; it must flow whenever pd is low |
| pd | input | high puts the macro to sleep |
| trim[3:0] | input | bias trim code, binary, 8 is nominal |

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file, and the top level jaslna.spice |
| bench/ | ngspice decks (wake, iip3) and Tcl command testbenches (function, rf, trim) |
| trim/ | the production trim procedure and its tcltest suite |
| measure/ | S-parameter, stability and noise-figure measurement code |
| signoff/ | the configuration, the locked limits (copies) and the pending list |
| tests/ | pytest checks and their inputs in tests/cases/ |
| doc/ | design review table and design failure notes |
