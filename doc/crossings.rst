Crossings
=========

The locked corners pair slow devices with the low supply and fast devices with the high supply. We also run the trim, rf and wake benches at five crossings of the specification's ranges that those corners leave out, and the rf bench at thirteen cases of the application circuit. Every bench simulates the same macro as the sign-off, with jaslna_core extracted flat from its layout and the routes between leaves included. Every RF figure is taken at the pad, through the pad and the ESD pair. The corners are defined in crossings/jaslna_crossings.toml.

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

From `make -k -j3 crossings` on 25 December 2026 (started 05:09 UTC, 11 min 42 s on three cores, signoff 1.6c, commit 8d320eb), which runs `signoff sim` of each bench at each crossing in both gain settings, with the 16 mismatch samples of each setting's trim. RF figures are at the code that the trim procedure picks there in each setting.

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
     - 0.20
     - -0.03
     - -0.01
     - -0.18
     - -0.05
   * - Full band: the same over 16 samples (dB)
     - within 1
     - -0.22 to 0.31
     - -0.15 to 0.17
     - -0.24 to 0.24
     - -0.26 to 0.24
     - -0.23 to 0.21
   * - Full band: codes over 16 samples
     - 
     - 3 to 7
     - 5 to 10
     - 2 to 7
     - 2 to 7
     - 3 to 8
   * - Full band: S21, least in band (dB)
     - at least 9
     - 12.87
     - 12.65
     - 12.67
     - 12.43
     - 12.61
   * - Full band: S11 at the pad, greatest in band (dB)
     - at most -8, own -10
     - -12.28
     - -16.60
     - -11.71
     - -14.90
     - -15.65
   * - Full band: NF, greatest in band (dB)
     - at most 5
     - 2.30
     - 3.36
     - 2.33
     - 2.95
     - 3.12
   * - Full band: Rollett K, least
     - above 1
     - 20.0
     - 21.4
     - 21.1
     - 19.4
     - 20.1
   * - Full band: wake-up to 2% (ns)
     - at most 500
     - 284
     - 112
     - 290
     - 177
     - 151
   * - Full band: lowest Vce, codes 0, 5 and 15 (V)
     - at least 0.4
     - 0.424
     - 0.433
     - 0.428
     - 0.532
     - 0.491
   * - Full band: highest Vce (V)
     - at most 1.5
     - 1.13
     - 1.13
     - 1.31
     - 0.97
     - 1.00
   * - Full band: power at code 5 (mW)
     - at most 24 (typical)
     - 16.0
     - 26.5
     - 17.7
     - 24.5
     - 24.0
   * - Low band: picked code
     - 
     - 4
     - 11
     - 4
     - 6
     - 8
   * - Low band: S21 after trim, less the target (dB)
     - within 1
     - -0.15
     - 0.07
     - -0.18
     - 0.10
     - 0.15
   * - Low band: the same over 16 samples (dB)
     - within 1
     - -0.24 to 0.25
     - -0.06 to 0.09
     - -0.23 to 0.26
     - -0.13 to 0.28
     - -0.14 to 0.13
   * - Low band: codes over 16 samples
     - 
     - 2 to 6
     - 7 to 13
     - 2 to 6
     - 3 to 7
     - 4 to 9
   * - Low band: S21, least in band (dB)
     - at least 16
     - 16.34
     - 16.58
     - 16.31
     - 16.63
     - 16.66
   * - Low band: S11 at the pad, greatest in band (dB)
     - at most -10
     - -10.79
     - -17.39
     - -10.79
     - -15.38
     - -16.63
   * - Low band: NF, greatest in band (dB)
     - at most 3
     - 1.92
     - 2.71
     - 1.93
     - 2.27
     - 2.45
   * - Low band: Rollett K, least
     - above 1
     - 17.8
     - 18.3
     - 18.3
     - 17.8
     - 17.5
   * - Low band: wake-up to 2% (ns)
     - at most 500
     - 341
     - 131
     - 343
     - 217
     - 188
   * - Low band: lowest Vce, codes 0, 5 and 15 (V)
     - at least 0.4
     - 0.423
     - 0.433
     - 0.427
     - 0.289
     - 0.343
   * - Low band: highest Vce (V)
     - at most 1.5
     - 1.12
     - 1.16
     - 1.29
     - 0.98
     - 1.05
   * - Low band: power at code 5 (mW)
     - at most 24 (typical)
     - 16.0
     - 26.5
     - 17.7
     - 24.5
     - 24.0
   * - Low band: S11 at 3.1 GHz at the picked code (dB)
     - 
     - -10.79
     - -17.39
     - -10.79
     - -15.38
     - -16.63

Every binding row of both settings holds at every crossing except the two lowest-Vce figures below. Over the samples the full band picks codes 2 to 10 and the low band codes 2 to 13. The tightest match is the low band's S11 at the two cold crossings, -10.79 dB at code 4 against -10 dB.

The lowest Vce at code 15 in the low band is Q2's, 0.289 V at ff_hot_low and 0.343 V at tt_hot_low_rppd, against 0.4 V. Both crossings run at 1.71 V and 85 C with low rppd, so code 15 draws the most current there while the collector has the least headroom. Over its samples the low band picks at most code 7 at ff_hot_low and code 9 at tt_hot_low_rppd, so code 15 is not reached by the trim there. The two figures are not mended and stand in signoff/pending.

The power limit and the rows that hold the trim's code at 5 are set at the typical corner. `signoff sim` judges them at every crossing, where they are not binding: at 85 C the supply current at code 5 rises with the PTAT reference (24.0 to 26.5 mW), and the code moves with the corner. Those rows make every trim run and the wake run at ss_hot_high exit non-zero, so `make` reports them as failed beside the runs with real misses.

Against the earlier record
--------------------------

The record of 24 December 2026 (18:10 UTC, commit 9d2f146) simulated jaslna_gain, jaslna_dac, jaslna_bias and jaslna_decap from their layouts and the other leaves from their schematics. Its worst figures over the five crossings, against this run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - 24 December, 18:10 UTC
     - 25 December, 05:09 UTC
   * - Full band: S21 after trim over 16 samples, worst (dB)
     - within 1
     - 0.24, ff_hot_low
     - 0.31, ff_cold_low
   * - Full band: S21, least in band (dB)
     - at least 9
     - 12.49, ff_hot_low
     - 12.43, ff_hot_low
   * - Full band: S11 at the pad, greatest in band (dB)
     - at most -8, own -10
     - -11.61, ss_cold_high
     - -11.71, ss_cold_high
   * - Full band: NF, greatest in band (dB)
     - at most 5
     - 3.41, ss_hot_high
     - 3.36, ss_hot_high
   * - Full band: lowest Vce (V)
     - at least 0.4
     - 0.424, ff_cold_low
     - 0.424, ff_cold_low
   * - Full band: highest Vce (V)
     - at most 1.5
     - 1.30, ss_cold_high
     - 1.31, ss_cold_high
   * - Full band: codes over 16 samples
     - 
     - 4 to 9
     - 2 to 10
   * - Low band: S21 after trim over 16 samples, worst (dB)
     - within 1
     - 0.28, ff_cold_low
     - 0.28, ff_hot_low
   * - Low band: S21, least in band (dB)
     - at least 16
     - 16.45, ff_cold_low
     - 16.31, ss_cold_high
   * - Low band: S11 at the pad, greatest in band (dB)
     - at most -10
     - -10.84, ff_cold_low
     - -10.79, ff_cold_low and ss_cold_high
   * - Low band: NF, greatest in band (dB)
     - at most 3
     - 2.71, ss_hot_high
     - 2.71, ss_hot_high
   * - Low band: lowest Vce at ff_hot_low, code 15 (V)
     - at least 0.4
     - 0.284
     - 0.289
   * - Low band: lowest Vce at tt_hot_low_rppd, code 15 (V)
     - at least 0.4
     - 0.341
     - 0.343
   * - Low band: highest Vce (V)
     - at most 1.5
     - 1.27, ss_cold_high
     - 1.29, ss_cold_high
   * - Low band: codes over 16 samples
     - 
     - 4 to 13
     - 2 to 13

Both lowest-Vce misses remain, 5 mV and 2 mV above the earlier figures. The low band's least S21 over the crossings falls from 16.45 to 16.31 dB, and its S11 at ff_cold_low rises by 0.05 dB. Over the samples the picked codes now reach down to 2, where they stopped at 4 before.

Application circuit
-------------------

These cases come from the same run, which takes the rf bench with the pad and the ESD pair 15% lighter (slow_cold_pad_low) and heavier (slow_cold_pad_high, slow_hot_pad_high), and with 30 fF at each end of Lin (slow_cold_lin_ends, ff_cold_low_lin_ends). The pad's capacitance and the pair's junction area scale together. The slow_cold and slow_hot columns are `signoff sim crossings/jaslna_crossings.toml rf` at those locked corners, run at the same commit right after it (05:33 UTC), and the ff_cold_low column repeats the table above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - slow_cold_pad_low
     - slow_cold_pad_high
     - slow_cold_lin_ends
     - ff_cold_low
     - ff_cold_low_lin_ends
     - slow_hot
     - slow_hot_pad_high
   * - Full band: picked code
     - 
     - 5
     - 5
     - 5
     - 5
     - 6
     - 6
     - 7
     - 7
   * - Full band: S21, least in band (dB)
     - at least 9
     - 12.84
     - 12.85
     - 12.84
     - 12.81
     - 12.87
     - 12.84
     - 12.65
     - 12.64
   * - Full band: S11 at the pad, greatest in band (dB)
     - at most -8, own -10
     - -11.79
     - -11.89
     - -11.69
     - -11.51
     - -12.28
     - -11.94
     - -16.14
     - -15.91
   * - Full band: NF, greatest in band (dB)
     - at most 5
     - 2.32
     - 2.32
     - 2.32
     - 2.35
     - 2.30
     - 2.33
     - 3.38
     - 3.37
   * - Low band: picked code
     - 
     - 5
     - 5
     - 5
     - 5
     - 4
     - 4
     - 11
     - 11
   * - Low band: S21, least in band (dB)
     - at least 16
     - 16.71
     - 16.72
     - 16.70
     - 16.66
     - 16.34
     - 16.29
     - 16.54
     - 16.54
   * - Low band: S11 at the pad, greatest in band (dB)
     - at most -10
     - -11.62
     - -11.72
     - -11.52
     - -11.33
     - -10.79
     - -10.53
     - -17.95
     - -17.59
   * - Low band: NF, greatest in band (dB)
     - at most 3
     - 1.88
     - 1.88
     - 1.89
     - 1.90
     - 1.92
     - 1.94
     - 2.71
     - 2.72

Every S11 and S21 row holds in both settings in each of these cases. The end capacitance costs 0.28 dB of S11 at slow_cold in the full band and 0.29 dB in the low band. At ff_cold_low it leaves the low band's S11 at -10.53 dB and its S21 at 16.29 dB, the smallest margins of the application cases.

Lin's inductance and Q
----------------------

The same run, with one later run for Q 7 at slow_hot, takes the rf bench with Lin 5% and 10% short and long at slow_cold, where the match is tightest, and with its Q at 7 and 5 at slow_cold and at slow_hot, where gain and noise are worst. The series resistance follows the Q at 6.85 GHz, so Q 5 doubles it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - slow_cold_lin_low
     - slow_cold_lin_low_half
     - slow_cold_lin_high_half
     - slow_cold_lin_high
     - slow_cold_lin_q7
     - slow_cold_lin_q5
     - slow_hot
     - slow_hot_lin_q7
     - slow_hot_lin_q5
   * - Lin (nH)
     - 
     - 0.78
     - 0.70
     - 0.74
     - 0.82
     - 0.86
     - 0.78
     - 0.78
     - 0.78
     - 0.78
     - 0.78
   * - Lin's Q at 6.85 GHz
     - 
     - 10
     - 10
     - 10
     - 10
     - 10
     - 7
     - 5
     - 10
     - 7
     - 5
   * - Full band: picked code
     - 
     - 5
     - 5
     - 5
     - 5
     - 5
     - 5
     - 5
     - 7
     - 7
     - 8
   * - Full band: S21, least in band (dB)
     - at least 9
     - 12.84
     - 12.85
     - 12.85
     - 12.84
     - 12.83
     - 12.75
     - 12.62
     - 12.65
     - 12.52
     - 12.70
   * - Full band: S11 at the pad, greatest in band (dB)
     - at most -8, own -10
     - -11.79
     - -11.64
     - -11.72
     - -11.87
     - -11.93
     - -11.57
     - -11.29
     - -16.14
     - -15.71
     - -16.15
   * - Full band: NF, greatest in band (dB)
     - at most 5
     - 2.32
     - 2.29
     - 2.30
     - 2.33
     - 2.36
     - 2.43
     - 2.58
     - 3.38
     - 3.52
     - 3.67
   * - Low band: picked code
     - 
     - 5
     - 5
     - 5
     - 5
     - 5
     - 5
     - 5
     - 11
     - 12
     - 13
   * - Low band: S21, least in band (dB)
     - at least 16
     - 16.71
     - 16.71
     - 16.71
     - 16.71
     - 16.71
     - 16.61
     - 16.48
     - 16.54
     - 16.57
     - 16.54
   * - Low band: S11 at the pad, greatest in band (dB)
     - at most -10
     - -11.62
     - -11.46
     - -11.54
     - -11.70
     - -11.77
     - -11.41
     - -11.15
     - -17.95
     - -18.26
     - -18.32
   * - Low band: NF, greatest in band (dB)
     - at most 3
     - 1.88
     - 1.87
     - 1.88
     - 1.89
     - 1.90
     - 1.98
     - 2.10
     - 2.71
     - 2.84
     - 3.005

Every S11 and S21 row holds in both settings with Lin 10% short or long and with its Q at 5. The worst S11 is at Q 5 at slow_cold (-11.29 dB full band, -11.15 dB low band), and a short Lin costs S11 where a long one improves it. Q 5 costs about 0.2 dB of S21 and lowers the worst S21 margin to 0.48 dB in the low band.

Noise is the figure that Q 5 misses. At slow_hot the low band's greatest NF rises from 2.71 to 3.005 dB, 0.005 dB over its 3 dB row, and the low band's pick moves from code 11 to 13. This stands in signoff/pending. With Q 7 at slow_hot every row holds, with the low band's NF at 2.84 dB (`make crossing-slow_hot_lin_q7-rf`, 25 December 2026, 05:43 UTC, at commit 6b63276, the same circuit and bench as the rest of this record). L and Q moved together have not been run.
