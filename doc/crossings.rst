Crossings
=========

The locked corners pair slow devices with the low supply and fast devices with the high supply. We also run the trim, rf and wake benches at five crossings of the specification's ranges that those corners leave out, and the rf bench at five cases of the application circuit, on the same extracted core as the sign-off (jaslna_gain, jaslna_dac, jaslna_bias and jaslna_decap from build/gds, the other leaves from their schematics). Every RF figure is taken at the pad, through the pad and the ESD pair. The corners are defined in crossings/jaslna_crossings.toml.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - rppd, cap_cmim, HBT
   * - ff_cold_low
     - ff
     - 1.71 V
     - -40 C
     - wcs, wcs, wcs
   * - ss_hot_high
     - ss
     - 1.89 V
     - 85 C
     - bcs, bcs, wcs
   * - ss_cold_high
     - ss
     - 1.89 V
     - -40 C
     - wcs, wcs, wcs
   * - ff_hot_low
     - ff
     - 1.71 V
     - 85 C
     - bcs, bcs, bcs
   * - tt_hot_low_rppd
     - tt
     - 1.71 V
     - 85 C
     - bcs, typ, typ

Results
-------

From `make -k -j8 crossings` on 24 December 2026 (18:10 UTC, signoff 1.6c, commit 9d2f146), `signoff sim` of each bench at each crossing in both gain settings, with the 16 mismatch samples of each setting's trim. Every figure is from the extracted core. RF figures are at the code that the trim procedure picks there in each setting.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_cold_low
     - ss_hot_high
     - ss_cold_high
     - ff_hot_low
     - tt_hot_low_rppd
   * - Full band: picked code
     - 
     - 6
     - 8
     - 5
     - 5
     - 6
   * - Full band: S21 after trim, less the target (dB)
     - within 1
     - 0.19
     - -0.08
     - -0.00
     - -0.17
     - -0.08
   * - Full band: the same over 16 samples (dB)
     - within 1
     - -0.22 to 0.20
     - -0.15 to 0.15
     - -0.20 to 0.14
     - -0.21 to 0.24
     - -0.23 to 0.19
   * - Full band: codes over 16 samples
     - 
     - 4 to 7
     - 7 to 9
     - 4 to 6
     - 4 to 6
     - 5 to 7
   * - Full band: S21, least in band (dB)
     - at least 9
     - 12.91
     - 12.59
     - 12.72
     - 12.49
     - 12.63
   * - Full band: S11 at the pad, greatest in band (dB)
     - at most -8, own -10
     - -12.13
     - -14.42
     - -11.61
     - -14.48
     - -15.16
   * - Full band: NF, greatest in band (dB)
     - at most 5
     - 2.32
     - 3.41
     - 2.36
     - 2.97
     - 3.15
   * - Full band: Rollett K, least
     - above 1
     - 20.3
     - 21.0
     - 21.0
     - 20.1
     - 20.1
   * - Full band: wake-up to 2% (ns)
     - at most 500
     - 279
     - 183
     - 284
     - 187
     - 190
   * - Full band: lowest Vce, codes 0, 5 and 15 (V)
     - at least 0.4
     - 0.424
     - 0.433
     - 0.427
     - 0.532
     - 0.490
   * - Full band: highest Vce (V)
     - at most 1.5
     - 1.13
     - 1.13
     - 1.30
     - 0.97
     - 1.01
   * - Full band: power at code 5 (mW)
     - at most 24 (typical)
     - 16.1
     - 26.5
     - 17.7
     - 24.6
     - 24.1
   * - Low band: picked code
     - 
     - 4
     - 11
     - 5
     - 6
     - 8
   * - Low band: S21 after trim, less the target (dB)
     - within 1
     - -0.22
     - -0.03
     - 0.23
     - 0.04
     - 0.05
   * - Low band: the same over 16 samples (dB)
     - within 1
     - -0.23 to 0.28
     - -0.09 to 0.07
     - -0.20 to 0.26
     - -0.14 to 0.19
     - -0.16 to 0.14
   * - Low band: codes over 16 samples
     - 
     - 4 to 5
     - 9 to 13
     - 4 to 5
     - 5 to 7
     - 6 to 9
   * - Low band: S21, least in band (dB)
     - at least 16
     - 16.45
     - 16.64
     - 16.90
     - 16.74
     - 16.74
   * - Low band: S11 at the pad, greatest in band (dB)
     - at most -10
     - -10.84
     - -16.47
     - -11.79
     - -15.02
     - -16.10
   * - Low band: NF, greatest in band (dB)
     - at most 3
     - 1.91
     - 2.71
     - 1.87
     - 2.27
     - 2.45
   * - Low band: Rollett K, least
     - above 1
     - 16.7
     - 17.0
     - 16.4
     - 16.4
     - 16.2
   * - Low band: wake-up to 2% (ns)
     - at most 500
     - 357
     - 185
     - 360
     - 210
     - 180
   * - Low band: lowest Vce, codes 0, 5 and 15 (V)
     - at least 0.4
     - 0.423
     - 0.433
     - 0.426
     - 0.284
     - 0.341
   * - Low band: highest Vce (V)
     - at most 1.5
     - 1.11
     - 1.14
     - 1.27
     - 1.00
     - 1.07
   * - Low band: power at code 5 (mW)
     - at most 24 (typical)
     - 16.1
     - 26.5
     - 17.7
     - 24.6
     - 24.1
   * - Low band: S11 at 3.1 GHz at the picked code (dB)
     - 
     - -10.84
     - -16.47
     - -11.79
     - -15.02
     - -16.10

Every binding row of both settings holds at every crossing except the two lowest-Vce figures below, and every crossing picks a code from 4 to 13 over its samples in either setting. The low band's S11 at ff_cold_low, -9.30 dB at the pin before the input was matched at the pad, is now -10.84 dB at the pad (code 4), so that miss is mended.

The lowest Vce at code 15 in the low band is 0.284 V at ff_hot_low and 0.341 V at tt_hot_low_rppd, against 0.4 V (Q2). Both run at 1.71 V and 85 C with low rppd, so code 15 draws the most current there while the collector has the least headroom. The low band picks at most code 9 at these crossings over its samples. The two figures are not mended and stand in signoff/pending.

The power limit and the rows that hold the trim's code at 5 are set at the typical corner. `signoff sim` prints them at every crossing, where they are not binding: at 85 C the supply current at code 5 rises with the PTAT reference (24.1 to 26.5 mW), and the code moves with the corner.

Application circuit
-------------------

The pad and the ESD pair 15% lighter (slow_cold_pad_low) and heavier (slow_cold_pad_high, slow_hot_pad_high), and Lin with 30 fF at each end (slow_cold_lin_ends, ff_cold_low_lin_ends), from the same run. The pad's capacitance and the pair's junction area scale together.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold_pad_low
     - slow_cold_pad_high
     - slow_hot_pad_high
     - slow_cold_lin_ends
     - ff_cold_low_lin_ends
   * - Full band: picked code
     - 
     - 5
     - 5
     - 7
     - 5
     - 6
   * - Full band: S21, least in band (dB)
     - at least 9
     - 12.89
     - 12.87
     - 12.56
     - 12.79
     - 12.84
   * - Full band: S11 at the pad, greatest in band (dB)
     - at most -8, own -10
     - -11.80
     - -11.56
     - -15.34
     - -11.32
     - -11.70
   * - Full band: NF, greatest in band (dB)
     - at most 5
     - 2.34
     - 2.34
     - 3.41
     - 2.39
     - 2.37
   * - Low band: picked code
     - 
     - 5
     - 5
     - 12
     - 5
     - 5
   * - Low band: S21, least in band (dB)
     - at least 16
     - 16.83
     - 16.80
     - 16.73
     - 16.75
     - 16.86
   * - Low band: S11 at the pad, greatest in band (dB)
     - at most -10
     - -11.80
     - -11.55
     - -17.32
     - -11.28
     - -11.38
   * - Low band: NF, greatest in band (dB)
     - at most 3
     - 1.87
     - 1.89
     - 2.71
     - 1.91
     - 1.89

Every S11 row holds in both settings with the pad and pair 15% either way and with 30 fF at each end of Lin. The end capacitance costs the full band 0.36 dB of S11 at slow_cold and the low band 0.39 dB. At ff_cold_low it moves the low band's pick from code 4 to 5, which leaves its S11 better than without it.
