# grove_buf: output at the rail during a start

## Symptom

In a start from a supply ramp (tb/blocks/startup_ramp.sp, tt, clock held), vref followed the supply up to 1.2 V at 10 us and stayed at the rail until about 40 us, then fell to 0.14 V at 55 us and only then followed the tap. A regulator fed from vref would have seen a 1.2 V reference for some 40 us.

## Cause

Until the start-up's kick, the buffer has no bias (ibuf comes from the core), so its output sink is off and the output stage PMOS MO, whose gate (drive) floats low, pulls the output to the supply. Once the bias arrives, the NMOS input pair still sees an input (the tap, through the bypassed filter) of 0.1 to 0.2 V, below its common-mode range, so the loop takes no control until the tap has risen.

## Fix

The buffer is disabled until the reference has started. Its en_n input is now driven by okb of grove_startup instead of the clock generator's en_n. okb is high while en is low and while ok is low, so the output is held at vss through MDO until ok rises. Inside the buffer, an inverter (MEP, MEN) makes en, and MDP (0.3/0.5 um PMOS) holds drive at the supply while disabled, so MO is off when the buffer is enabled.

## Result

The same run with both changes (80 us, tt): vref is held at 0 V until ok rises at 37.2 us, then makes one excursion to 0.96 V at 47 us and follows the tap from about 60 us. The excursion is the input-range limit above: the NMOS pair takes control only once vref is near its working range, and the tap is still at 0.18 V then. It lasts about 15 us instead of 40 us at the rail. It is printed as vref_peak_v by the startup and enable benches and stands in signoff/pending until the buffer or the start-up sequence removes it. stab_buf, psrr and noise at tt gave the same figures as before (65.5 deg, 60.9 dB, 29.5 uV).
