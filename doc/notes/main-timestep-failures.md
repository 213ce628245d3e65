# main: transient failures in the mismatch samples

In the first sign-off run most mismatch samples of the main bench gave no figure. Two faults were seen.

The transient operating point failed in some samples, with the same NaN in the npn13G2 self-heating nodes as in the whole-chip operating point. A plain `op` of the same sample converges (a sample at tt gave vref 0.589 V). The `.ic` on the filter nodes held them at 0.6 V while the sample's tap sat 11 mV lower, and the forced nodes fought the buffer. Taking the filter's initial condition from a plain op first removes this failure (tried on two samples by hand).

The transient itself then stopped with 'timestep too small' at 40 to 85 us, at the start-up's copy transistor or at one unit of Q1, and the truncated window gave a meaningless ripple of about 19 mV. The sequencer's bench met the same stop, where a PSP evaluation in a flip-flop returns NaN when a long step crosses a clock edge (doc/notes/grove_seq-timestep.md). Breakpoints around every clock edge, as the startup bench has, are the next thing to try on the main bench.

## Fix

main now includes the clock-edge breakpoints of the start-up benches (tb/inc/clock_breakpoints.inc). Without them 18 of 30 samples at tt stopped at a clock edge (at the start-up's copy transistor XQC or at a Q1 unit); with them 29 of 30 ran to the end, at about 280 s of CPU a run instead of 155 s. The one left, sample 2, fails its operating point before the transient starts, in the core bench too, so its cause is the operating point and not the time step.
