# Start-up benches: NaN and "timestep too small" in the whole-chip transient

## Symptom

tb/startup.sp and tb/enable.sp simulate the whole reference from power-up and from the disabled state. Without help, both stop with `Timestep too small ... trouble with xgrove.xcore.xq1[23]`, a few ns after a clock edge during the supply ramp, 17 ns after an edge (the far phase edge of the dead time), or during the first microsecond after enable. With `set ngdebug` ngspice reports `node vdd is nan` at the stop. The named npn13G2 is only the first device whose convergence test reads the NaN. The same stop is reported on a Gummel-Poon or diode stand-in for Q1, and it does not go away with self-heating off, with ideal resistors in place of rppd and rhigh, with more iterations, cshunt, gmin, chgtol, abstol or trtol. A global step limit of 1 ns still fails 0.76 us after enable.

## Cause

This is the failure described in grove_seq-timestep.md. A Newton iteration over a long step during fast switching returns NaN from a PSP evaluation, and every retry then starts from it. In the enable bench the core switch and the start-up pull-down turn the 1000 um2 mirror devices on within nanoseconds, and the quasi-static charge of their channels pulls ca, cb and co to -6 V for a few hundred ns. That is where steps of 1 ns fail.

## Fix in the benches

Both decks place breakpoints every 0.1 ns from 0.5 ns before to 3.5 ns after each clock edge, then every 1 ns up to 30 ns, which covers the dead time at every corner. The enable bench adds a breakpoint every 0.2 ns for 1 us after the enable edge. The sources load nothing. With these, tb/enable.sp runs to the end at tt, in 59 minutes of CPU. Most of that goes into the short steps at the 570 or so clock edges. A pulse train with a zero pulse width places no breakpoints in ngspice, so the enable window uses a pulse width equal to the edge time.

## The ok edge

With the revised start-up, every whole-chip start stopped the same way at the first ok edge: at 37.17 us at tt, 51.38 us at slow_cold and 22.05 us at fast_hot (tb/blocks/startup_ramp.sp, clock held, run by hand). Each stop came while cmp rose from 0 to about 0.55 V in some 0.4 us and okb had just begun to fall, with steps of 50 to 100 ns. We swapped parts of the chip in scratch copies of the slow_cold run, one at a time, and every copy still stopped within 0.3 us of the same time:

| Copy | Stop |
|---|---|
| sequencer's ok input tied to en | 51.39 us |
| buffer replaced by an ideal follower | 51.39 us |
| tap selector and filter replaced by resistors | 51.37 us |
| 10 fF on cmp, okb and the pull-down's inner nodes | 51.51 us |
| ideal inverters for I1 and I2 | 51.10 us |
| ideal current source for the vg pull-down | at its own ok edge, 35.22 us |
| thick-oxide switches replaced by thin-oxide ones | at its own ok edge, 40.96 us |
| selft=0 on every npn13G2 | 51.38 us |

The start-up alone, with a behavioural core around it (sense current as a function of vg, 30 pF on vg), turns over cleanly with the same 100 ns step limit. So no single block is at fault. The stop needs the whole chip and a long step across the ok edge, which fits the Newton divergence of grove_seq-timestep.md: the PSP and r3_cmc models limit no step, and once an iterate is NaN the retries start from it.

A deck cannot foresee the time of the edge, so tb/inc/ok_edge_guard.inc places breakpoints where it happens. An XSPICE square-wave oscillator (`square`) reads cmp through a behavioural source that loads nothing and runs at 1 GHz while cmp is between 0.4 and 0.9 V and the supply is above 1.0 V, and at 1 kHz elsewhere. Its edges are breakpoints, so the steps stay under 0.5 ns while the comparator turns over, in either direction. A first version with a behavioural current into a dummy capacitor (step control by truncation error) got the tt run through but not slow_cold or fast_hot, because the steps it forced were still 50 ns.

With the oscillator, the clock-held start from a 10 us ramp runs through the ok edge at all three corners (80 us runs, 4 to 6 minutes of CPU each): ok rises once, at 37.24 us (tt), 51.44 us (slow_cold) and 22.16 us (fast_hot). tb/startup.sp, tb/enable.sp and tb/blocks/startup_ramp.sp include it.
