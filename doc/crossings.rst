Crossings
=========

The locked corners pair slow devices with the low supply and fast devices with the high supply. We also run the trim, rf and wake benches at five crossings of the specification's ranges that those corners leave out, on the same extracted core as the sign-off (jaslna_gain, jaslna_dac, jaslna_bias and jaslna_decap from build/gds, the other leaves from their schematics). The corners are defined in crossings/jaslna_crossings.toml.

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

From `make -k -j4 crossings` on 24 December 2026 (about 13:00 UTC, signoff 1.6c, the design of commit fdca0f4), `signoff sim` of each bench at each crossing, one run each in both gain settings, plus the 16 mismatch samples of the full band's trim. Every figure is from the extracted core. RF figures are at the code that the trim procedure picks there in each setting.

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
     - 9
     - 5
     - 5
     - 6
   * - Full band: S21 at 6.85 GHz after trim, less typical (dB)
     - within 1
     - 0.19
     - 0.10
     - -0.01
     - -0.16
     - -0.14
   * - Full band: the same at code 5, before trim (dB)
     - 
     - -0.24
     - -1.32
     - -0.01
     - -0.16
     - -0.60
   * - Full band: S21, least from 3.1 to 10.6 GHz (dB)
     - at least 9
     - 12.73
     - 12.41
     - 12.50
     - 12.43
     - 12.32
   * - Full band: S11, greatest (dB)
     - at most -8
     - -10.53
     - -10.30
     - -10.42
     - -11.61
     - -11.18
   * - Full band: NF, greatest (dB)
     - at most 5
     - 2.25
     - 3.24
     - 2.29
     - 2.82
     - 3.02
   * - Full band: Rollett K, least
     - above 1
     - 15.8
     - 15.6
     - 16.1
     - 16.2
     - 15.5
   * - Full band: \|Delta\|, greatest
     - below 1
     - 0.41
     - 0.48
     - 0.41
     - 0.50
     - 0.44
   * - Full band: settling to 2% (ns)
     - at most 500
     - 278
     - 183
     - 284
     - 187
     - 190
   * - Full band: Q1 overshoot at wake-up (%)
     - at most 100
     - 0
     - 21
     - 0
     - 7
     - 8
   * - Full band: highest Vce (V)
     - at most 1.5
     - 1.13
     - 1.13
     - 1.30
     - 0.97
     - 1.01
   * - Full band: lowest Vce while awake (V)
     - at least 0.4
     - 0.424
     - 0.433
     - 0.427
     - 0.532
     - 0.490
   * - Full band: highest base in sleep (V)
     - at most 0.1
     - 0.0007
     - 0.0070
     - 0.0010
     - 0.0051
     - 0.0136
   * - Full band: sleep supply current (uA)
     - at most 5 (fast_hot)
     - 0.006
     - 0.047
     - 0.007
     - 0.087
     - 0.091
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
   * - Low band: S21 at 4 GHz after trim, less typical (dB)
     - within 1
     - -0.23
     - -0.08
     - 0.13
     - 0.16
     - 0.10
   * - Low band: the same at code 5, before trim (dB)
     - 
     - 0.24
     - -1.67
     - 0.13
     - -0.27
     - -0.94
   * - Low band: one code for both settings, error at 4 GHz (dB)
     - 
     - 0.63
     - -0.45
     - 0.13
     - -0.27
     - -0.53
   * - Low band: S21, least from 3.1 to 4.8 GHz (dB)
     - at least 16
     - 16.01
     - 16.15
     - 16.36
     - 16.43
     - 16.35
   * - Low band: S11, greatest (dB)
     - at most -10
     - -9.30
     - -11.94
     - -10.10
     - -11.49
     - -12.07
   * - Low band: NF, greatest (dB)
     - at most 3
     - 1.82
     - 2.57
     - 1.78
     - 2.10
     - 2.29
   * - Low band: Rollett K, least
     - above 1
     - 14.1
     - 13.5
     - 13.6
     - 13.6
     - 13.0
   * - Low band: \|Delta\|, greatest
     - below 1
     - 0.41
     - 0.46
     - 0.40
     - 0.47
     - 0.42
   * - Low band: settling to 2% (ns)
     - at most 500
     - 357
     - 186
     - 360
     - 210
     - 183
   * - Low band: Q1 overshoot at wake-up (%)
     - 
     - 0
     - 13
     - 0
     - 3
     - 3
   * - Low band: highest Vce (V)
     - at most 1.5
     - 1.11
     - 1.14
     - 1.27
     - 1.00
     - 1.07
   * - Low band: lowest Vce while awake (V)
     - at least 0.4
     - 0.423
     - 0.433
     - 0.426
     - 0.284
     - 0.341
   * - Low band: highest base in sleep (V)
     - at most 0.1
     - 0.0007
     - 0.0068
     - 0.0010
     - 0.0049
     - 0.0132
   * - Low band: sleep supply current (uA)
     - at most 5 (fast_hot)
     - 0.007
     - 0.053
     - 0.008
     - 0.092
     - 0.102
   * - Low band: power at code 5 (mW)
     - at most 24 (typical)
     - 16.1
     - 26.5
     - 17.7
     - 24.6
     - 24.1

Every binding row of the full band holds at every crossing, and every crossing picks a code from 4 to 11 in either setting. Over the 16 samples the full band's trimmed error stays within 0.25 dB at every crossing.

Three low-band figures miss their rows at a crossing. They are not mended and stand in signoff/pending:

- S11 at ff_cold_low is -9.30 dB at 3.1 GHz (code 4), against -10 dB. Cold and slow rppd raise Rin, and the fast MOS mirror lets the trim settle one code lower than at slow_cold, where the locked corner gives -10.04 dB at code 5.
- The lowest Vce at code 15 is 0.284 V at ff_hot_low and 0.341 V at tt_hot_low_rppd, against 0.4 V (Q2). Both run at 1.71 V and 85 C with low rppd, so code 15 draws the most current there while the collector has the least headroom. The low band never picks a code above 8 at these crossings.

The power limit is set at the typical corner. At 85 C the supply current at code 5 rises with the PTAT reference, so ss_hot_high, ff_hot_low and tt_hot_low_rppd print 24.1 to 26.5 mW. These figures are for the datasheet and are not a miss of the row.
