# Whole-chip clocked transients: CPU time and the NaN at the clock edges

The main, startup and enable benches simulate the whole reference with the 200 kHz chopping clock running. Every 2.5 us a clock edge sets off two switching events. First the clock input crosses the thresholds of the clock buffers and the sequencer's flip-flops, 0.5 to 2.5 ns after the edge starts. Then the dead-time inverters release the other phase, about 19 ns after the edge at tt (the far phase edge). Both events need short steps, and a step across either of them can drive the solution to NaN, after which ngspice stops with "timestep too small". The benches hold the step short there with breakpoint combs, PWL sources that load nothing. Almost all of the CPU time goes into the Newton iterations of those two events.

## What main does now

main runs one transient of 100 us from the operating point with the sequencer held done, and stops it at 1.25, 16.25 and 41.25 us to set the bench sources that start its slow nodes (main-settled-start.md). Its figures come from the last 10 periods.

| part | breakpoints | other settings |
| --- | --- | --- |
| 0 to 16.25 us | clock_breakpoints_seq_done.inc: every 0.5 ns from 0.5 to 2.5 ns, every 1 ns from 12 to 31 ns | KLU, `reltol=1e-4`, `trtol=28`, step cap 100 ns |
| 16.25 to 100 us | every 0.5 ns from 0.5 to 2.5 ns, every 1 ns from 5 ns before to 3 ns after the measured far phase edge | the same |

While the run is stopped at 16.25 us the deck measures the far phase edge. It takes the time from the clock edge until the rising phase crosses half the supply, after the falling edge at 10 us and after the rising edge at 12.5 us, and keeps the later of the two. It then rewrites the comb source with `alter @vtick[pwl]`, which holds for the rest of the run. A run that finds no edge between 5 and 60 ns stops without a figure. The 12 to 31 ns window of the first part has to cover every corner and sample, while the rest only needs 8 intervals around an edge it knows. The edges below were measured with the earlier two-run deck, which took them at 15 and 17.5 us:

| run | far phase edge |
| --- | --- |
| tt | 19.18 ns |
| tt, samples 1 to 10 | 19.16 to 19.94 ns |
| slow_cold, nominal and samples 1 and 2 | 22.21 to 22.36 ns |
| fast_hot, nominal and samples 1 and 2 | 16.01 to 16.24 ns |

These come from the schematic, in `signoff sim signoff/grove.toml main --corner tt --samples 10 -j 2` and `--corner slow_cold,fast_hot --samples 2 -j 2`.

The step is capped at 150 ns. Whether a run stops at a clock edge with the NaN below changes with the step pattern: with a cap of 250 ns five of the 30 slow_cold samples stopped at a rising edge between 67.5 and 87.5 us, with 100 ns one other (sample 8, at 67.5 us), and hand runs of those six decks with 125 or 150 ns ran through (main-settled-start.md). At tt the nominal run took 121 s of CPU with the 100 ns cap on an idle machine, against 133 s for the two-run deck it replaced.

## The NaN at the clock edges

The NaN is not traced to a single device evaluation. What was established:

- Why one NaN stops the run. ngspice evaluates every OSDI model (PSP103 and r3_cmc here) at the last Newton iterate, and after a failed step it retries from that iterate instead of the last accepted solution (osdiload.c and dctran.c in the ngspice sources). Only the built-in VBIC of the npn13G2 predicts from its own state. So once an iterate holds NaN, every retry reads it, down to a step of 3e-19 s. The npn13G2 named in the error, and the temperature limiter of earlier reports, are only the first devices to read the NaN.
- What comes first. With `set ngdebug`, the failing step shows a zero pivot in KLU's refactorization, and then the full factorization finds the matrix singular (numerical rank 155 to 460 of 4478 equations) and names an inner node of one of grove_ea's rhigh bias resistors (`xea.xrp.nr1#i1` or `xea.xrn.nr1#i2`), the first column in KLU's order that it cannot pivot. Only after that are the node voltages NaN. Sparse 1.3 in place of KLU stops at the same time point.
- No device is pushed far out of range. A copy of PSP103 compiled with OpenVAF that prints any terminal voltage above 20 V, or any current or charge above 1e10, printed nothing up to the stop, and neither did a copy that prints any derivative of those currents and charges above 1e6 (in S or F). The same check in r3_cmc was not conclusive, because a print placed in its body-current macro never appeared at all. Single PSP103, rhigh and rppd devices gave finite currents at every combination of terminal voltages from -1 kV to 1 kV.
- No device or block was found to cause it. We bisected on two runs that stop reproducibly within 25 s: mismatch sample 3 without breakpoints, which stops at 15.0196 us (19.6 ns after the edge, at the far phase edge), and the nominal tt run with Gear, `trtol=14` and no breakpoints, which stops at 7.5006 us (0.6 ns after the edge). Each change below was made in the first run only.

| change | sample 3, trapezoidal | tt, Gear, `trtol=14` |
| --- | --- | --- |
| none | stops at 15.0196 us | stops at 7.5006 us |
| load capacitor 10.01 pF in place of 10 pF | stops at 15.0196 us | stops at 7.5187 us |
| Sparse 1.3 in place of KLU | stops at 15.0196 us | |
| `swign=0` in the PSP103 model cards (no induced gate noise) | stops at 15.0196 us | stops at 7.5006 us, same iteration count |
| thermal node of every r3_cmc held by 1 S in place of 1e6 S (a recompiled copy) | stops at 15.0196 us | stops at 7.5006 us |
| XRP and XRN (grove_ea's rhigh bias resistors) as a copy of the kit's rhigh | stops at 15.0196 us | stops at 7.5006 us |
| the same copy with `sw_lin=1` (linear body) | stops at 15.0196 us | stops at 5.0121 us |
| the same copy with `rthresh=1e9` (contact resistances in the V = R I form) | stops at 15.0196 us | stops at 5.0121 us |
| XRP as an ideal 712.7 kohm resistor | runs to 20 us | runs to 20 us |
| XRN as an ideal 486.0 kohm resistor, with or without 7.2 fF to vss at each end | runs to 20 us | runs to 20 us |
| XRN as ideal elements with its own inner nodes: 160 ohm contacts, 485.7 kohm body, 7.2 fF at each inner node | runs to 20 us | stops at 5.0121 us |
| the same with the 7.2 fF at the outer nodes | runs to 20 us | stops at 10.0121 us |

Making either rhigh resistor of grove_ea an ideal resistor removed both stops, which first pointed at the r3_cmc model. But the same resistor built from ideal elements with its two inner nodes stops again, so what that row shows is how much the stop depends on small changes to the circuit, not a fault of the model. The stop comes and goes with changes that move no figure, as it did with the 10.01 pF load, and only the combs have kept it away in every run so far. Both resistors are used well inside their range (0.21 V and 0.14 V across them at 0.3 uA), and no node of the chip was found without a DC path apart from the tie cell of the operating-point fault below, so no schematic change is made. `mdump` after the failed run wrote nothing, so the singular matrix itself was not seen. The instrumented models and the bisection decks stay out of the repository.

The same search found a separate fault in main's operating point, described in "main: operating point lost at the sequencer's tie cell".

## Where the time goes

Matrix load takes about 85 % of the CPU time (about 3.7 ms per Newton iteration for 4478 equations on an idle machine). LU factor and solve take about 8 %. The cost is therefore set by the number of Newton iterations, and CPU seconds vary by 15 to 25 % with the load from other runs.

After each breakpoint ngspice cuts the order to one and restarts at a tenth of the shorter neighbouring interval, so every comb interval costs three to five steps whatever the circuit does. In a 30 us second run with the measured far-edge comb, `trtol=7` and the earlier rise comb (every 0.25 ns from 0.25 to 2.25 ns), a half period held about 143 accepted points: 55 in the first 3 ns, 63 from 14 to 25 ns and 25 in the rest. Without a far-edge comb in the second run the count of Newton iterations was the same (24051 against 24027), with fewer accepted and more rejected points. The far phase edge needs those points for its truncation error, and the 19 intervals from 12 to 31 ns were where the comb cost more than that.

## Settings tried

Hand runs of the main deck that `signoff sim` generates for tt, with the tie-cell hint, `rusage` after each `tran`, two runs side by side. The first row is the deck before this change. Unless a row says otherwise, the rise comb is every 0.25 ns from 0.25 to 2.25 ns.

| change | iterations (first + second run) | vref | idd_ua | ripple_uv |
| --- | --- | --- | --- | --- |
| comb 12 to 31 ns in both runs, `trtol=7` | 5390 + 28409 = 33799 | 0.599536 | 7.91674 | 1.38797 |
| the same with `trtol=14` | 5031 + 26506 = 31537 | 0.599536 | 7.91717 | 1.38184 |
| the same with Gear | 6314 + 33382 = 39696 | 0.599536 | 7.91614 | 1.38308 |
| Gear, no breakpoints | 5414 + 29383 = 34797 | 0.599536 | 7.91627 | 1.38392 |
| measured far-edge comb in the second run, `trtol=7` | 5390 + 24027 = 29417 | 0.599537 | 7.91694 | 1.38797 |
| no far-edge comb in the second run, `trtol=7` | 5390 + 24051 = 29441 | 0.599537 | 7.91754 | 1.38850 |
| measured far-edge comb, `trtol=14` | 5031 + 21768 = 26799 | 0.599535 | 7.91731 | 1.38101 |
| measured far-edge comb, `trtol=28` | 4770 + 19424 = 24194 | 0.599535 | 7.91799 | 1.38753 |
| the same without the rise comb in the second run | 4770 + 18459 = 23229 | 0.599536 | 7.91915 | 1.37996 |
| the same with the rise comb every 0.5 ns from 0.5 to 2.5 ns in both runs (now) | 4568 + 18024 = 22592 | 0.599536 | 7.91845 | 1.38708 |

Gear without breakpoints ran the first 20 us clean at tt and in samples 1, 2, 3 and 4, but the same with `trtol=14` stopped at 7.5 us at tt, and `trtol=28` ran the first 20 us at tt in 3143 iterations. Without breakpoints the stop is a matter of luck, so main keeps its combs. With the two combs in place, `trtol=28` ran clean at tt, in samples 1 to 5 and at both corners, with the 0.25 ns rise comb and again with the 0.5 ns one. With the 0.5 ns one, samples 1 to 10 at tt (`--corner tt --samples 10 -j 2`, 98 s of CPU a run at a load of about 8) and samples 1 and 2 at slow_cold and fast_hot (`--corner slow_cold,fast_hot --samples 2 -j 2`, 101 s a run) ran clean as well.

## Before and after

| figure | before, tt | after, tt |
| --- | --- | --- |
| Newton iterations, first + second run | 5390 + 28409 = 33799 | 4568 + 18024 = 22592 |
| accepted (rejected) points, second run | 7571 (619) | 4119 (350) |
| CPU, hand runs side by side (load about 8) | 140.9 s | 96.3 s |
| CPU, `signoff sim`, tt and samples 1 to 5 | operating point failed | 602 s for 6 runs, 100 s a run (load about 8) |
| vref | 0.599536 V | 0.599536 V |
| idd_ua | 7.91674 | 7.91845 |
| ripple_uv | 1.38797 | 1.38708 |

The before column is the previous deck with the tie-cell hint added, because without it the operating point fails. Both hand runs are the deck that `signoff sim` generates for tt, run with `rusage` after each `tran`. At about 3.7 ms per iteration on an idle machine, that deck needed about 85 s at tt, against about 125 s before. That was still well above the 60 s a run that 93 runs in an hour on 8 cores would allow.

Mismatch samples and corners were run both ways, the previous deck (with the tie-cell hint) by hand and the new one with `signoff sim signoff/grove.toml main --corner tt --samples 5 -j 2` and `--corner slow_cold,fast_hot --samples 0 -j 2`. Every run reached its end and passed its state check, and no figure moved by more than 2 uV in vref, 2.2 nA in idd_ua or 0.5 % in ripple_uv:

| run | vref before | vref after | idd_ua before | idd_ua after | ripple_uv before | ripple_uv after |
| --- | --- | --- | --- | --- | --- | --- |
| tt, sample 1 | 0.598182 | 0.598182 | 7.80141 | 7.80355 | 4.12094 | 4.13207 |
| tt, sample 2 | 0.602053 | 0.602051 | 7.90344 | 7.90518 | 3.26237 | 3.25033 |
| tt, sample 3 | 0.594771 | 0.594771 | 7.73124 | 7.73329 | 8.37467 | 8.36591 |
| tt, sample 4 | 0.599545 | 0.599545 | 7.98154 | 7.98279 | 2.63999 | 2.62771 |
| tt, sample 5 | 0.601014 | 0.601013 | 8.03496 | 8.03688 | 3.89079 | 3.89842 |
| slow_cold | 0.602905 | 0.602905 | 6.97307 | 6.97354 | 2.25011 | 2.24980 |
| fast_hot | 0.592423 | 0.592422 | 9.30348 | 9.30565 | 23.3980 | 23.3596 |

The samples took 33951 to 35256 Newton iterations before. At the corners the previous deck took 32853 iterations (slow_cold) and 35526 (fast_hot) in hand runs, and the new runs took 206 s of CPU for both corners together in `signoff sim`. Before the temperature-sweep start and the tie-cell hint, main gave no figure at either corner.

## startup and enable

The start benches print `rusage` after each part of the run (tb/inc/start_release.inc), so every log shows where its Newton iterations went. At tt, in the first runs with the follow hand-over (schematic, `signoff sim` of both benches at tt):

| part | startup | enable |
| --- | --- | --- |
| supply ramp (0 to 10 us), or up to the end of the enable window (21.5 us) | 30631 | 31775 |
| sequencer counting, up to the buffer's hand-over | 185638 (372 us) | 158929 (326 us) |
| hand-over to the release of the bypass | 77503 (160 us) | 77861 (160 us) |
| 50 us after the release | 22849 | 22782 |
| all | 316621 | 291347 |

About 490 iterations go into each simulated microsecond while the sequencer counts, against about 180 in the 100 us run of main's two-run deck. The ramp and the enable window cost about 3000 iterations a microsecond, because the XSPICE guard holds trtol at 1 there, but they last only 10 us. At about 3.7 ms an iteration the whole run is about 20 minutes of CPU, and 85 % of it is the 96 cycles of the bypass, which the design sets.

The difference from main is the comb. While the sequencer counts, its flip-flops switch at every clock edge, and the start benches keep the dense comb of tb/inc/clock_breakpoints.inc (every 0.1 ns for 4 ns, then every 1 ns to 30 ns). Two hand runs of the startup deck at tt tried a lighter one, every 0.25 ns from 0 to 3 ns and every 1 ns from 12 to 31 ns: with `trtol=7` it stopped with a timestep too small at 87.5 us, with `trtol=14` at 157.5 us, both while the sequencer counted. The dense comb therefore stays, and the start benches cost about 20 minutes of CPU a run.

## Left open

- The NaN is not traced to a device or to a node, so the combs stay. Without them main at tt ran in 34797 iterations with Gear, which is no cheaper, and with looser settings it stopped. The next step is to see the matrix of the failing Newton iteration, which `mdump` did not give once the run had stopped.
- main is at about 120 s of CPU a run at tt on an idle machine, not 60 s. The two switching events of each edge still take most of the accepted points.
- The first 16.25 us keep the 19-interval far-edge comb, because the edge is not known before it.
- The step cap of main is chosen from runs, not from a cause: the NaN comes and goes with the step pattern.
