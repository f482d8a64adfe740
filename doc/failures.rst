Design failures
===============

Each note gives what failed, the cause and the fix. Figures are from the schematic, in `signoff sim` runs of the wake and rf benches at the corner named, made before and after each fix.

Rail left charged in sleep
--------------------------

- Failed: vcc_rf stayed at 1.38 V in sleep at typical, so the late clamps never fired.
- Cause: the weak rail discharge was gated by the late clamp, and the late clamp waited for vcc_rf to fall below 0.9 V. Each waited for the other.
- Fix: the discharge is gated by the delayed copy of pd (clamp_base), so it turns on 30 ns after pd rises whatever the rail does.

Q1 clamped before the rail emptied
----------------------------------

- Failed: with a 15 ns delay, Q1's base was clamped while vcc_rf was still at 1.48 V (typical).
- Cause: the 20 um pull-up took about 10 ns to turn the 6000 um header off, so the amplifier's own current had only a few ns to empty the rail.
- Fix: a 100 um pull-up turns the header off within 2 ns, and the delay is 30 ns (40 kohm, 1 pF). The rail is below 0.9 V before Q1's base is clamped.

Collector overload at wake-up
-----------------------------

- Failed: Q3's Vce reached 1.54 V during wake-up at typical, code 15, and Q1 drew about 15 mA for a few ns.
- Cause: the rail's rising edge coupled through Cf into Q1's base, which sits behind 2 kohm, and lifted it about 35 mV above its bias. Q1's collector current overshot and pulled the collector down while vcc_rf was already up.
- A slower soft start (37 uA) held Vce to 1.40 V but stretched settling to 420 ns, too close to the 500 ns limit.
- Fix: Q1's base clamp is held until vcc_rf has passed 0.9 V (clamp_q1 = clamp_base OR rail_low), with the soft start back at 100 uA. Settling is 225 ns and the highest Vce 1.14 V at typical.

Reference starved at the slow corners
-------------------------------------

- Failed: S21 was 5.5 dB at slow_cold, and trim left it 5.9 dB low.
- Cause: the iref enable switch was an hv nMOS pass device with its source on the 0.85 V diode node. With body effect at ss and 1.71 V it passed about half of iref, and the pin rose to 1.61 V.
- Fix: the switch is an hv PMOS in its own well on the pin, with its gate taken to vss when awake. Its gate drive is the full pin voltage.

Operating point with no reference at -40 C
------------------------------------------

- Failed: the wake bench's case with iref at zero did not reach an operating point at slow_cold.
- Cause: the bench drove its PMOS reference mirror with exactly zero current. At -40 C the mirror's gate node then carries only femtoamperes and is undefined. The macro with its pin open converges. ngspice also prints that the VBIC self-heating limiter received NaN at every operating point in sleep, where the HBTs carry no current, and it converges after gmin stepping.
- Fix: the bench leaves the pin open (1 Tohm in series) for that case, which is what a chip with no reference presents.
