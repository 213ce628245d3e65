# Whole-chip clocked transients: where the CPU time goes

The main, startup and enable benches simulate the whole reference with the 200 kHz chopping clock running. Every 2.5 us the clock edge switches the clock generator, the chopper switches and the sequencer's flip-flops, and each edge needs short steps, partly for accuracy and partly because a long step across a fast edge drives a PSP evaluation to NaN (grove_seq-timestep.md, startup-timestep.md). This note gives the cost of those edges, what was changed in the benches and simulator settings, and what is left.

## Where the time went

All figures below are from hand runs of the main deck that `signoff sim signoff/grove.toml main --corner tt --samples 0` generates, with `rusage all` after each `tran`, on the shared 8-core machine. CPU seconds vary by about 15 % with the load from other runs, so the iteration counts are the better measure.

The present deck took 263 s of CPU at tt (the signoff run took 259 s):

| run | accepted points | rejected | Newton iterations | CPU (s) |
| --- | --- | --- | --- | --- |
| first transient, 20 us | 3093 | 92 | 9338 | 44.5 |
| second transient, 100 us | 15565 | 525 | 48714 | 218.6 |

Matrix load takes 85 % of the CPU time (about 3.7 ms per iteration for 4478 equations), LU factor and solve with Sparse 1.3 about 8 %. The cost is therefore set by the number of Newton iterations.

Each half clock period had about 390 accepted points. About 330 of them fell in the 31 ns from 0.5 ns before each edge, and about 50 in the rest of the 2.5 us, where the default step cap of 50 ns (the print step) set the step. The breakpoint comb itself made the short steps. After every breakpoint ngspice cuts the order to one and restarts at a tenth of the shorter neighbouring interval, so each interval of the comb took four or five steps (for example 0.01, 0.02, 0.04 and 0.03 ns for a 0.1 ns interval). The 40 intervals of 0.1 ns and 27 of 1 ns per edge therefore gave about 300 points, whatever the circuit did.

Without any breakpoints, main at tt ran clean in 132 s (28257 iterations, 5.4 per accepted point, one step in six rejected). Mismatch samples 1, 3 and 4 then stopped with a NaN 1.1, 2.0 and 1.8 ns into a clock edge, while the clock input crossed the thresholds of the clock buffers and flip-flops. KLU in place of Sparse 1.3 did not cure it. Sample 1 then ran clean, but samples 3 and 4 still stopped.

We then split the cost of one half period by stopping the first transient at several times after an edge, with a comb of 0.25 ns from 0.75 to 2.25 ns, a comb of 1 ns from 14 to 31 ns, KLU and a step cap of 250 ns:

| part of the half period | Newton iterations |
| --- | --- |
| clock buffers and flip-flops, 0.75 to 2.25 ns | 160 to 180 |
| 2.25 to 14 ns | 30 |
| far phase edge of the dead time, 14 to 22.5 ns | 285 to 300 |
| 22.5 to 31 ns | 105 |
| rest of the 2.5 us | 75 |

The far phase edge is the dearest part. p2_late (or p1_late) rings point to point after it switches, a known trait of the trapezoidal rule on a stiff node, and the truncation error then keeps the steps short and rejects many of them.

## Settings tried

Each row was run on the whole main deck at tt with the 0.25 ns comb from 0.5 ns before to 2.5 ns after the edge, KLU and a 250 ns step cap, unless it says otherwise. The first row is the reference for the others (33629 iterations, vref 0.599536 V, idd 7.91727 uA, ripple 1.390 uV).

| change | iterations | result |
| --- | --- | --- |
| `trtol=14` | 22764 | figures within 5 uV, 0.002 uA and 1 % |
| `trtol=28` | | stopped 18.6 ns after the first edge (far phase edge) |
| `reltol=1e-3` | | stopped 18.5 ns after the first edge |
| `xmu=0.45` (damped trapezoidal rule) | | stopped 18.8 ns after an edge in the second run |
| `method=gear` | 37160 | figures within 1 uV, 0.001 uA and 0.4 % |
| `itl4=30` | 33629 | no change: the rejections are truncation-error rejections |
| `chgtol=1e-13`, both runs, comb from 0.75 to 2.25 ns only | 16753 | tap mean of the first run 54 uV low, so vref 57 uV low and ripple 8 % high. Mismatch sample 5 stopped at the far phase edge without a comb there |
| `chgtol=3e-14`, second run only, voltage-switch guard (below) in place of the comb | 19982 | vref within 1 uV, ripple 3 % high |
| KLU | | about 15 % less CPU per iteration |
| step cap raised from 50 ns to 250 ns, together with KLU | 33629 against 38731 | figures within 1 uV and 0.2 % |

We also tried three ways to hold the step short near the edges without the order cut of a breakpoint. A square oscillator (XSPICE `square`) sets temporary breakpoints, but each one still cuts the order, and the step that lands on it is often tiny, so it cost more than the comb (8168 iterations in the first run against about 5000). A raised cosine on a dummy capacitor limits the step through its own truncation error, but it caused many rejections and cost 217 s. Voltage switches (`sw`) sensing the clock input and the dead-time inverters limit the step through their own truncation rule and cost almost nothing at tt. With four thresholds, though, samples 1 and 3 still stopped at 16 and 17.6 ns after an edge, so this was not taken.

## What the benches do now

| bench | comb | other settings |
| --- | --- | --- |
| main | clock_breakpoints_seq_done.inc: 0.25 ns from 0.25 to 2.25 ns, 1 ns from 12 to 31 ns | KLU, step cap 250 ns |
| startup, enable | clock_breakpoints.inc as before: 0.1 ns from 0.5 ns before to 3.5 ns after, 1 ns to 30.5 ns | KLU, step cap 250 ns |

With the comb in place, `chgtol=3e-14` in the second run saved almost nothing (25349 to 26378 iterations in the second run for samples 1, 3 and 5, against 26557 at the default charge tolerance for nearly the same breakpoints at tt, 0.75 to 2.25 ns and 14 to 31 ns), so main keeps the default charge tolerance.

The lean comb is only used where the sequencer is held done. In startup the sequencer counts, and a run with the lean comb (and `chgtol=3e-14`) stopped exactly at the start of the edge at 157.5 us, so startup and enable keep the dense comb. The 250 ns cap does not change the steps inside a comb window, because the restart after a breakpoint takes the shorter neighbouring interval.

main now also checks that each transient reached its end before it takes a figure from it. A run with a guard that failed stopped at 67.5 us and still printed vref and idd_ua over 50 to 67.5 us, and only the ripple include caught it.

## CPU before and after at tt

The machine load rose from about 5 to about 10 during this work, which made every iteration about 15 % dearer, so the iteration counts are given as well. The two startup runs ran side by side under the same load.

| bench | before | after |
| --- | --- | --- |
| main, hand run with `rusage` | 263 s, 58052 iterations (load about 5) | 181 s, 33805 iterations (load about 10) |
| main, `signoff sim` | 259 s (load about 5) | 168 s a run, tt and samples 1 to 3 in 674 s (load about 10) |
| startup, `signoff sim` | 77 min (load about 10) | 71 min (load about 10) |
| enable, first 100 us only | 657 s (load about 10) | 561 s (load about 10) |

At the load of the first run, main would take about 140 s, judging from the iteration count. startup gains only 7 %, because the dense comb sets almost all its steps and was kept.

| figure at tt | before | after |
| --- | --- | --- |
| main vref | 0.599535 V | 0.599536 V |
| main idd_ua | 7.91653 uA | 7.91665 uA |
| main ripple_uv | 1.3866 uV | 1.3877 uV |
| startup settle_ms | 0.366061 | 0.365989 |
| startup ok_ms | 0.037348 | 0.037346 |
| startup release_ms | 0.522502 | 0.522502 |
| startup tail_ua | 0.941315 | 0.94125 |
| startup vref_peak_v | 1.09129 | 1.09097 |
| startup vref_final_v | 0.599301 | 0.599301 |
| startup supply_ua | 7.84421 | 7.8442 |

Mismatch samples 1, 2 and 3 at tt (`signoff sim ... --samples 3`) gave the same vref to 1 uV, idd to 0.001 uA and ripple to 0.7 % as the same run of the present deck. At slow_cold and fast_hot the main transient operating point still fails, as before, and the bench now prints "no transient: the operating point failed" for it.

The enable deck was run for its first 100 us only, before and after, side by side under load about 10. Both ran clean to 100 us. Before: 657 s, 116452 iterations, 43065 points. After: 561 s, 113861 iterations, 41738 points. By the count of its breakpoints, about 22000 of those points belong to the 0.2 ns window in the microsecond after enable (4.5 points for each of its 5000 breakpoints), the largest single item in that bench.

## Not tried, or left open

- main takes about 140 s, not 60 s, and startup about 70 min. What is left is the two switching events of each edge. Every setting that lets the truncation error take longer steps there (trtol, reltol, chgtol, xmu) ended in the NaN at the far phase edge unless a comb held the step, and the comb points cost about as many iterations as they save.
- The NaN was not traced to its PSP evaluation. With `set ngdebug` the first report is the npn13G2 temperature limiter receiving NaN, then node vdd. A fix there would let the benches drop the combs, which is where most of the remaining time goes.
- startup and enable need the lean comb, or a guard that holds, once the sequencer has finished (about 0.52 ms at tt, so for more than half of the run). Switching combs at a time that moves with the corner was not tried.
- The enable bench keeps its 0.2 ns window for the first microsecond after enable (about 5000 breakpoints). A coarser window was not tried.
- Thirty mismatch samples of the new main deck, and startup and enable at slow_cold and fast_hot, were not run. The voltage-switch guard with thresholds every 0.1 V on the dead-time inverters (with the rise comb and `chgtol=1e-13`) ran the first transient of five samples clean, and was not run further.
