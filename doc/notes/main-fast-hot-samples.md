# main at fast_hot: mismatch samples 1 and 7

Two of the 30 fast_hot samples of `main` gave no ripple figure. Both were reproduced with `signoff sim signoff/grove.toml main --corner fast_hot --samples 7 -j 4` (schematic) and then with hand runs of the deck that run writes.

## Sample 1: the sequencer's count left low under a done state

Sample 1 printed "wrong state": vref fell by 10.1 mV over the 50 us window (0.5746 V at its mean), which the drift bound of 2 mV stops.

Cause. The operating point put the sequencer's latches in a state that the logic never reaches: `done` high, held by its `.ic` in `tb/inc/seq_done.inc`, but count bit 6 low, because the count bits had only `.nodeset` hints and Newton released them to the other state of their latches. `follow` is the inverse of count bit 6, so it sat at 1.32 V for the whole run and grove_buf stayed in its follow mode. Its follow path then drew about 11 nA from the filter output, which fell about 0.26 mV per microsecond under the tap. With `done` set the counter is stopped, so nothing in the run could clear it. The nominal run had count bit 6 at 1.32 V and follow near 0 V.

Fix. `tb/inc/seq_done.inc` now sets count bits 5 and 6 (the stopped count is 96, binary 1100000) by `.ic` on Q and both latch loops, as it does for done, sync0 and sync1. Every bench that holds the sequencer done now also checks that follow is under 0.1 V before it prints (`tb/inc/state_check.inc` for the static benches, the released test of `tb/main.sp`), so a run in this state is refused by name.

After the fix the same sample gives vref 0.592959 V, a drift of -550.5 uV over the window and 1.87 uV of ripple; idd 11.75 uA (the run above).

## Sample 7: no operating point

Sample 7 fails the first transient's operating point: direct Newton, then gmin and source stepping (singular matrix at an internal node of a clock-generator NMOS), then the transient op, which stops at a timestep too small on a Q1 unit of grove_core.

What was run on the deck of that sample, each a hand run of the first transient only:

| Attempt | Result |
|---|---|
| plain `op` of the same netlist | converges by direct Newton in 2 s of CPU: vref 0.59777 V, tap 0.59787 V, fast and follow under 5 uV, ok high, 11.92 uA |
| `op` at 84.9 C in place of 85 C | fails (gmin and source stepping, then the transient op) |
| 1. solver options on the transient: itl1 3000, gear integration, abstol 1e-11, vntol 1e-5, gmin 1e-11, 100 gmin steps, ngspice's default stepping (dynamic gmin, true gmin, then source stepping), the Sparse 1.3 solver in place of KLU | all fail in the same way |
| 2. the filter's start: no `.ic` at all, or the sequencer's `.ic` alone | both converge (tap mean 0.59942 V over 10 to 20 us) |
| | `.ic` on the filter nodes only (with or without vref), on n1 only, or at the filter value of the plain `op`; or the `.ic` replaced by a 1 mS pull to the start value that fades out in 1 ns | all fail |
| 3. the analog hints from a `dc temp` sweep out of 27 C (the cold corners' start, run at 85 C) | the sweep reaches 85 C, the `op` and the transient op after it fail |

So the circuit has a regulating solution at this sample, and Newton reaches it from the benches' hints, but only barely: any element or constraint added on the filter nodes, or 0.1 C of temperature, takes it out of reach. This is the fast_hot fault of corner-operating-point.md (kit models without step limiting; a device that keeps failing its own convergence test near the solution), whose root cause is still open. main needed the filter's start value (the filter would take about 1 ms to settle from the one-phase operating point), so dropping the `.ic` alone was not a fix.

Sample 7 at fast_hot therefore gave no ripple figure. main no longer puts an `.ic` on the filter nodes: it starts them from the operating point and sets them with bench sources during the run (main-settled-start.md), and sample 7 now runs: vref 0.600305 V, ripple 1.74 uV (`signoff sim signoff/grove.toml main --corner tt,slow_cold,fast_hot --samples 30` on commit b974d70, schematic).
