# Start-up benches: NaN and "timestep too small" in the whole-chip transient

## Symptom

tb/startup.sp and tb/enable.sp simulate the whole reference from power-up and from the disabled state. Without help, both stop with `Timestep too small ... trouble with xgrove.xcore.xq1[23]`, a few ns after a clock edge during the supply ramp, 17 ns after an edge (the far phase edge of the dead time), or during the first microsecond after enable. With `set ngdebug` ngspice reports `node vdd is nan` at the stop. The named npn13G2 is only the first device whose convergence test reads the NaN. The same stop is reported on a Gummel-Poon or diode stand-in for Q1, and it does not go away with self-heating off, with ideal resistors in place of rppd and rhigh, with more iterations, cshunt, gmin, chgtol, abstol or trtol. A global step limit of 1 ns still fails 0.76 us after enable.

## Cause

This is the failure described in grove_seq-timestep.md. A Newton iteration over a long step during fast switching returns NaN from a PSP evaluation, and every retry then starts from it. In the enable bench the core switch and the start-up pull-down turn the 1000 um2 mirror devices on within nanoseconds, and the quasi-static charge of their channels pulls ca, cb and co to -6 V for a few hundred ns. That is where steps of 1 ns fail.

## Fix in the benches

Both decks place breakpoints every 0.1 ns from 0.5 ns before to 3.5 ns after each clock edge, then every 1 ns up to 30 ns, which covers the dead time at every corner. The enable bench adds a breakpoint every 0.2 ns for 1 us after the enable edge. The sources load nothing. With these, tb/enable.sp runs to the end at tt, in 59 minutes of CPU. Most of that goes into the short steps at the 570 or so clock edges. A pulse train with a zero pulse width places no breakpoints in ngspice, so the enable window uses a pulse width equal to the edge time.

## Still open

tb/startup.sp at tt stops at 104 us, just before the start-up kick that ends the false ok of startup-power-up-ok.md, while okb creeps up toward the threshold of its inverter. That time depends on leakage, so no breakpoint window can be placed for it. The same deck with the sequencer replaced by a fixed level runs through the kick, so the NaN arises in the sequencer or its inputs. A start-up that resolves at once, with a fast ok edge, would remove the trigger. At slow_cold the deck stops earlier, at 4.5 us, halfway up the ramp and between clock edges.
