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

From `make -j8 crossings` on 24 December 2026 (signoff 1.6c, `signoff sim` of each bench at each crossing, one run each, no mismatch). Every figure is from the extracted core. RF figures are at the code that the trim procedure picks there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_cold_low
     - ss_hot_high
     - ss_cold_high
     - ff_hot_low
     - tt_hot_low_rppd
   * - Picked code
     - 2 to 13 (aim)
     - 4
     - 12
     - 4
     - 6
     - 8
   * - S21 at 6.85 GHz after trim, less typical (dB)
     - within 1
     - -0.23
     - 0.01
     - -0.23
     - 0.04
     - 0.01
   * - The same at code 5, before trim (dB)
     -
     - 0.24
     - -1.73
     - 0.24
     - -0.39
     - -1.03
   * - S21, least in band (dB)
     - at least 9
     - 12.60
     - 12.80
     - 12.60
     - 12.81
     - 12.85
   * - S11, greatest in band (dB)
     - at most -8
     - -10.26
     - -9.87
     - -10.27
     - -11.96
     - -11.30
   * - NF, greatest in band (dB)
     - at most 5
     - 2.26
     - 3.18
     - 2.26
     - 2.68
     - 2.88
   * - Rollett K, least
     - above 1
     - 13.4
     - 13.2
     - 13.3
     - 13.7
     - 12.9
   * - \|Delta\|, greatest
     - below 1
     - 0.49
     - 0.59
     - 0.49
     - 0.60
     - 0.55
   * - Settling to 2% (ns)
     - at most 500
     - 263
     - 186
     - 289
     - 201
     - 200
   * - Q1 overshoot at wake-up (%)
     - at most 100
     - 6
     - 77
     - 30
     - 59
     - 63
   * - Highest Vce (V)
     - at most 1.5
     - 1.03
     - 1.05
     - 1.11
     - 0.97
     - 1.01
   * - Lowest Vce while awake (V)
     - at least 0.4
     - 0.54
     - 0.41
     - 0.55
     - 0.51
     - 0.56
   * - Highest base in sleep (V)
     - at most 0.1
     - 0.0007
     - 0.0070
     - 0.0010
     - 0.0050
     - 0.0136
   * - Sleep supply current (uA)
     - at most 5 (fast_hot)
     - 0.0059
     - 0.046
     - 0.0065
     - 0.086
     - 0.090
   * - Power at code 5 (mW)
     - at most 24 (typical)
     - 15.9
     - 26.2
     - 17.6
     - 24.4
     - 23.9

Every binding row holds at every crossing, and every crossing picks a code from 2 to 13.

- The stretch row for S11 (at most -10 dB) is missed at ss_hot_high, at -9.87 dB. It is printed and gates nothing.
- The power limit is set at the typical corner. At ss_hot_high and ff_hot_low the supply current at code 5 rises with the PTAT reference at 85 C and with the high supply, to 26.2 and 24.4 mW. These are printed here for the datasheet and are not a miss of the row.
- The lowest Vce while awake, over codes 0, 5 and 15, is 0.41 V at ss_hot_high. It has the least margin of any figure here.

No block stopped working at a crossing, so no case was added as a row.
