Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases through it and reported each fault with its failing case. This table keeps the result and names the test or run that now covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A beta helper stacks Qb's collector at two Vbe (1.57 V at typical, 1.73 V at slow_cold), so the PMOS mirror falls into triode and S21 drops to about 3.5 dB.
     - high
     - No beta helper. Qb is diode-connected with 9 kohm (4.5 Rb) in its base lead, so its base-current drop matches Q1's through Rb.
     - wake (vce_max over every HBT, Qb, Qd2 and Qd3 included), rf and function at slow_cold
   * - 2
     - Gains sized with gm = Ic/Vt. With high injection and re, Av is about 3 and Rin about 70 ohm, and S21 is 8.4 to 8.8 dB at slow_hot, code 15.
     - high
     - Sized with gm_eff. RL is 32 ohm, Q1 18 emitters, Q3 16 emitters. Rf was 300 ohm and is 400 ohm since finding 13.
     - rf (s21_band) and function at slow_hot
   * - 3
     - The input budget took 150 to 200 fF at Q1's base. With the real 207 fF at slow_hot and the Rin of finding 2, S11 is -7.7 dB at 10.6 GHz.
     - high
     - Rin near 50 ohm from finding 2 and Q1 kept at 18 emitters. Lin is a fixed part. Simulation put its best value at 0.4 nH with Lp at 0.25 nH, because the shunt-peaking load raises Rin at the top of the band. Lin is 0.78 nH since the pad and ESD pair joined the input (finding 26).
     - rf (s11_band) at every corner on the core extracted flat
   * - 4
     - All clamps and the header switched together. A weak discharge left vcc_rf charged for microseconds, Q2 could see 1.77 V at fast_hot, and Q3's base stayed near 1.8 V in sleep.
     - high
     - Sequenced entry. pd turns the header off within 2 ns, the amplifier's own current empties vcc_rf, and a 30 ns delayed copy of pd clamps Q1's base, opens the iref path, turns the DAC off and starts the weak discharge. vb2, vb3 and Qb are clamped once vcc_rf is below 0.9 V.
     - wake: vce_max over the whole transient and sleep_base from 1 us after pd rises, every corner, and the printed 200 ns sleep pulse
   * - 5
     - With pd low and no iref, the header is on and every bias line floats, so Q2 and Q3 see about vcc with floating bases.
     - high
     - The header gate is pulled down only by a copy of iref, and a long-channel keeper holds it off otherwise. Without iref there is no rail. The datasheet must state that iref flows whenever pd is low.
     - wake: printed case with the iref pin open and pd low (noiref_vce_max_v, noiref_supply_ua)
   * - 6
     - The bench's iref mirror sat on the macro's vcc, so its sleep draw was read as the macro's. A PMOS gate line clamped to vss in sleep would draw milliamperes.
     - high
     - The bench reference has its own supply and the vcc pin current is measured alone. The iref pin current in sleep is printed. PMOS gate lines go to vcc in sleep.
     - wake (sleep_current at fast_hot, iref_sleep_ua printed)
   * - 7
     - S21 goes as I^0.4, so the planned DAC moved S21 by 0.1 dB a code and left slow_hot 0.5 to 0.9 dB low after trim.
     - medium
     - I = Inom (16 + 2 code) / 32, 0.5 to 1.44 times Inom, since replaced by the steeper law of finding 13. The trim procedure rejects a part whose best code misses by more than 1 dB.
     - trim at every corner and over 16 mismatch seeds, and the tcltest case of a part that can't be trimmed
   * - 8
     - The Vce budget named no real device. The highest Vce in operation is Q2's, 1.24 to 1.27 V at fast_hot.
     - medium
     - The budget is on Q2 at code 0, and every HBT is probed.
     - wake (vce_max at codes 0, 8 and 15)
   * - 9
     - A 0.5 uA sleep budget is below the leakage of a 4500 to 8000 um header at ff and 85 C.
     - medium
     - Budget 2.5 uA. The header is 6000 um at 0.45 um.
     - wake (sleep_current at fast_hot)
   * - 10
     - A function transient with the tone throughout takes 2 to 7 minutes a corner, and faults rerunning it would break the 30 minute aim.
     - medium
     - The tone runs in the last 50 ns only, and the transient uses a 40 ps step outside the tone, where ngspice's error control sets the step.
     - CI wall time, printed by .ci/run; planted faults are still pending
   * - 11
     - ngspice port sources are noiseless, so .noise driven from a port gives a negative F-1.
     - low
     - The noise run uses a real 50 ohm resistor and a noiseless 50 ohm load. A lone rppd beside it is checked against 4kTR.
     - rf (nf_band, resistor_noise_ratio printed); the measurement code rejects a negative F-1
   * - 12
     - Qb dissipates about 0.3 mW in one emitter against 0.2 mW an emitter in Q1, so Q1 runs low by an amount that moves with corner.
     - low
     - Accepted in the first cut. Qb now runs at Q1's current density (finding 14).
     - trim at every corner
   * - 13
     - slow_hot, and the crossings ss 1.89 V 85 C and tt 1.71 V 85 C with low rppd, picked code 15 and stayed about 0.7 dB low, because S21 goes as I^0.30 above Inom and the old law stopped at 1.44 Inom.
     - high
     - I = Inom (3 + code) / 8 with code 5 nominal, 0.375 to 2.25 times Inom. At high codes the follower and Q1 ran out of headroom, so Q3's base is now AC-coupled and biased from vcc_rf, vb2 sits one drop higher (R2 6 kohm) and Rf is 400 ohm to hold Rin near 50 ohm as gm rises.
     - trim at every corner, trim_s21_mismatch_corners (16 seeds at every corner), and the crossings record in doc/crossings.rst
   * - 14
     - Every npn13G2 instance has a 10% area sigma whatever its Nx, and Qb was one instance against Q1's two, so untrimmed S21 had a sigma of 0.39 dB at typical and the picked code spread from 5 to 11.
     - high
     - Q1 is 9 instances of Nx 2, Q2 8 of Nx 2, Qb 4 of Nx 1 at Q1's density with 9 kohm (4.5 Rb) in its base lead, fed by a 1 to 8 PMOS mirror of 18 fingers.
     - trim_s21_mismatch and trim_s21_mismatch_corners, with the untrimmed spread printed over the seeds
   * - 15
     - The locked 16-seed trim row runs at typical only, so CI would never see a low seed at slow_hot.
     - medium
     - An own row, trim_s21_mismatch_corners, holds the trimmed error within 1 dB over 16 seeds at every corner.
     - that row
   * - 16
     - Cin's and Cf's bottom plates sit on Q1's base, and a plate over the emitter strap adds about 68 fF there, which takes S11 at slow_hot towards -8 dB.
     - medium
     - No lower metal under Cin or Cf, and the base node is kept compact.
     - rf (s11_band, s21_band, nf_band) on the extracted gain stage at every corner
   * - 17
     - At high codes the collector falls by I RL, so at slow_hot and about 2 Inom Q4's Vce nears 0.2 V and the sink saturates.
     - medium
     - The follower's base is AC-coupled through 4 pF and biased from vcc_rf through 4 kohm, so e3 no longer follows the collector's DC level.
     - wake (vce_min_operation, an own row of at least 0.4 V at codes 0, 5 and 15)
   * - 18
     - After the split, the sleep clamps of vb3 and d3 belonged to no leaf, and vb3 sat near 0.5 V 1 us after pd rose.
     - low
     - They stay in jaslna_bias with the lines they clamp.
     - wake (sleep_base)
   * - 19
     - Rollett K was computed by the project's own formula beside scikit-rf's.
     - low
     - K is taken from scikit-rf's Network.stability.
     - pytest (known two-port with known K and Delta)
   * - 20
     - The model's wake-up delay was the sum of two block runs and came out 20 to 40 ns shorter than the transistors' at typical, fast_hot and slow_hot, so a chip that times its first sample from the model would sample before the amplifier has settled.
     - medium
     - The model's delay must never be shorter than the transistors' at any corner, and at most 20% over it.
     - model (model_wake_delay in the full band and model_wake_delay_low in the low band, at every corner)
   * - 21
     - The low band has about 3.5 dB more gain at the same current, so a -6 dBm tone at 4 GHz swings the collector as -2.5 dBm does in the full band, and Q4's Vce reaches about 1.50 to 1.65 V at fast_hot. No low-band bench applied a large signal.
     - high
     - The overdrive bench runs in both settings. The low band's largest input is -9.5 dBm, and the datasheet gives each setting's own.
     - overdrive (overdrive_vce_low at -9.5 dBm and 4 GHz, every corner)
   * - 22
     - An hv PMOS within the switch node's capacitance budget has 55 to 90 ohm on, which moves with corner and code, so with one code for both settings the low band sits 0.7 to 0.9 dB under the full band's trim at slow_hot and a low seed misses 1 dB.
     - medium
     - The tester trims each setting and records both codes, and the chip applies the low band's code with lowband. The error that one code would leave is printed.
     - trim (trim_s21_low at every corner, trim_s21_low_mismatch over 16 seeds at every corner, trim_one_code_low printed), switch (switch_gain, lowband and trim moved together)
   * - 23
     - An Rf switch of about 110 um at the Cf end of Rfb puts about half of its 0.33 pF on Q1's base through Cf, and full-band S11 at 10.6 GHz passes -8 dB at slow_hot.
     - medium
     - The switch sits at the collector end of Rfb, so nothing of it is on the Rf and Cf node. It is 60 um wide, because its on-resistance is part of its branch and a sixth of it moves Rf by only a few percent. Its well was first tied to the collector and is on vcc_rf since finding 27.
     - rf (s11_band, s21_band and the low-band rows) on the extracted gain stage at every corner
   * - 24
     - The rules bench read only the leaf GDS files that it named, so wide TopMetal straps drawn too close in the core would have left rule_wide_metal at 0.
     - low
     - The rules bench reads the core's GDS and every drawn leaf's.
     - rules (rule_latchup, rule_wide_metal) on jaslna_core and the eight leaves; tests/test_rules.py fails when a drawn cell of signoff/jaslna.toml is missing from the bench
   * - 25
     - The model bench built its block runs from the wire-load lines of spice/jaslna.spice and stopped when one was missing, so dropping them from the top level would have failed model_s21, and the block runs would have lacked the route capacitance that the flat core has.
     - low
     - The route capacitance between leaves is in bench/route_loads.spice, written by layout/route_loads.py from the core's flat extraction less each leaf's own, and the file names the extraction that made it.
     - model (model_s21) on the core extracted flat; tests/test_route_loads.py (a known core and leaves, a missing leaf, a garbled value, a missing net, a core below its leaves)
   * - 26
     - The match had no room for the chip's pad and ESD. With the kit's diodevdd_2kv and diodevss_2kv and 30 fF at rfin and nothing retuned, the extracted core gave full-band S11 of -8.52 dB at 10.6 GHz and low-band S11 of -9.27 dB at 3.1 GHz (both slow_cold), and low-band S21 of 15.94 dB at fast_hot.
     - high
     - The pad (31 fF) and the pair stand on rfin inside spice/jaslna.spice as the chip's parts, so every bench that drives rfin drives the pad. Lin is 0.78 nH, Rfa 700 ohm and Rfb 1.03 kohm, and the datasheet gives the application circuit.
     - rf in both settings at every corner with the pair in the deck (s11_band, s11_band_pad, s21_band, nf_band and the low band's rows), and every other bench that drives rfin
   * - 27
     - The Rf switch's well sat on the collector, and the PDK's extraction leaves n-well capacitance undefined, so about 20 fF on the collector was in no simulation.
     - low
     - The well is tied to vcc_rf. This also removed the coupling of col to Rfb through the open switch's source junctions, which had cost the low band 0.5 to 0.9 dB from 3.1 to 4.8 GHz (see the design failure note on the low band's gain at the pad). The well's junction is a stated 20 fF element on vcc_rf with its basis.
     - rf (s21_band, s11_band and the low band's rows) with the element in the deck
   * - 28
     - The datasheet gave iref at its nominal 50 uA only, while the trim's range decides which reference tolerance the macro accepts.
     - low
     - The datasheet states the tolerance that the trim covers in both settings at every corner.
     - trim with iref 25% low and high in both settings at every corner (trim_s21_iref and trim_code_iref, printed)
   * - 29
     - The trim holds S21, so Rin follows the rppd spread, and at ff, 1.71 V, -40 C the low band picks a low code and its S11 at 3.1 GHz misses -10 dB.
     - high
     - Lin is the full band's lever and Rfa the low band's. With the well off the collector the low band's gain allowed Rfa at 700 ohm, below the planned 750 ohm. The low band's S11 at 3.1 GHz is printed at the code that each of the 16 seeds picks.
     - rf in the low band at the ff_cold_low crossing at its picked code (crossings record), trim_s11_3100_low at every corner over 16 seeds
   * - 30
     - A higher trim target cannot buy the low band's S21 at the pad: it makes typical pick code 6 (1.9 mW more) and pushes slow_hot's low-band pick toward code 15.
     - medium
     - Each target is S21 at typical and code 5 at the pad, so typical picks code 5 in both settings and power is read there: 12.84 dB in the full band, and in the low band 16.58 dB, 0.07 dB under typical's 16.65 dB, so that the weakest seed at slow_hot on the drawn core picks 13, not 14 (see the design failure notes). The low band's gain came from the switch's well (finding 27), not from a target.
     - trim_code_typical and trim_code_typical_low (code 5 at typical), trim_code_low_mismatch_slow_hot (13 or below over 16 seeds), wake (power_typical and power_low at code 5)
   * - 31
     - A fault that puts the pair on the core's side of Lin moves the full band's S11 only to about -8.5 to -7.2 dB at slow_hot, so against the locked -8 dB alone it can escape.
     - medium
     - An own full-band row at the pad holds S11 at -10 dB, the specification's stretch level, beside the locked -8 dB.
     - s11_band_pad, and the fault tests/faults/esd_pair_on_core_side.patch aimed at it and rerun at every corner. On the drawn core the slip gives only about -11.4 dB, because gin carries 25 fF less than its estimate, so the fault is a listed miss in signoff/pending.
   * - 32
     - The plan took the pair's series resistance as 290 and 200 ohm. ngspice divides rs by the area, so it is 8.3 and 5.7 ohm, and the pair's capacitance moves with temperature only.
     - low
     - Basis corrected in spice/jaslna.spice. The crossings move pad and pair by 15% either way and run Lin with 30 fF at each end.
     - rf (nf_band, nf_band_low), the crossings record
   * - 40
     - The rf bench wrote its Touchstone file with ngspice's wrs2p, which lowercases the path it is given, so in a checkout whose path holds a capital letter the bench failed with no such file. The finding is from Design review of the plan, section "Review of the hard macro and of the returns plan".
     - medium
     - ngspice runs in the run folder, and every file that a control section writes (wrs2p in the rf bench, wrdata in the rf and model benches and in the wake deck) is named by its name alone. A Touchstone name with capitals is refused, and a file that ngspice cannot open fails the run.
     - tests/test_capital_path.py (the rf bench on the schematic from a copy of the checkout under Home/User/Jaslna, and the same copy with the fault tests/faults/touchstone_absolute_path.patch, which must fail), the tcltest cases of the written names, and rf at typical from a clone under a path with capitals
