GROVE design review
===================

The plan was reviewed before design work by reading and hand arithmetic, and a second reading added two more cases (P1 and P2). One more fault was found while the first circuit was simulated (D1), and one in main's figures (M1). F1 to F8 come from a review of the first circuit, V1 to V4 from a reading of the revised plan, C1 to C6 from a review of the corners work and E1 to E5 from a reading of the revised start plan. Each row names the failing case, how serious it is, the fix in the circuit, and the run that covers it with that run's result now. The results come from the signoff sim runs listed in the README, on the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R1
     - Bipolar mismatch alone fails the spread row: with Q1 one unit and Q2 eight, sigma is about 2.75 % and the trim reaches only -2.8 % and +2.45 %.
     - serious
     - Q1 is 24 and Q2 192 separate npn13G2 instances, trim of 0.4 % steps from -3.2 % to +2.8 %.
     - spread (main, 30 samples); dvbe_sigma (core, 30 samples)
     - spread met: 0.607 % sigma/mean over 30 samples at tt (limit 0.833 %; main at commit b974d70); dvbe_sigma met: 0.594 mV over 30 samples (limit 0.63 mV)
   * - R2
     - A 5 mV amplifier offset puts a 7 to 10 % triangle on every current gated by vg, and the buffer's sink current carries it to vref as about 1 mV.
     - serious
     - iamp and ibuf come from PMOS copies whose gate sees vg through 4.9 Mohm of rhigh and 15 pF (a 2 kHz pole).
     - ripple (main, 30 samples, three corners)
     - ripple open: at most 6.96, 6.09 and 8.20 uV over the samples at tt, slow_cold and fast_hot (limit 100 uV, main at commit b974d70); slow_cold sample 1 gives no figure
   * - R3
     - At slow_cold the minimum-length tap and bypass gates are off, the ladder's slow mode is 350 to 460 us, and 160 us of bypass leaves 5 to 33 % of the step.
     - serious
     - Tap gates with their PMOS wells on the input side and NMOS halves that conduct at 0.6 V (29 kohm at slow_cold), bypass switches in series with R/20, and 96 cycles of fast.
     - settle, settle_enable (startup, enable)
     - settle not run in CI (25 to 50 minutes a run); settle_enable not run in CI
   * - R4
     - With 200 um2 mirror devices the mirror flicker alone is 26 to 37 uV, and at fast_hot the white terms reach 40 uV.
     - serious
     - Mirror devices of 1000 um2 (W 20 um, L 50 um), amplifier load of L 60 um, filter output capacitor 44 pF with the slow mode at 1.16 kHz at fast_hot.
     - noise (three corners), with the largest contributors printed
     - noise 27.3, 25.7 and 31.6 uVrms at tt, slow_cold and fast_hot (limit 40)
   * - R5
     - Static-clock benches leave the sequencer's state, and so the filter bypass, to the operating point.
     - serious
     - Every static-clock bench starts from nodesets of the done state (every flip-flop node) and prints v(fast) and the supply current.
     - fast_noise, fast_psrr, fast_stab_core, fast_stab_buf; tc prints fast_v
     - fast_v under 5 uV on every static-clock bench at tt, slow_cold and fast_hot; every bench now checks ok, fast, vref and the supply current before it prints
   * - R6
     - Below diode turn-on va and vb both equal I R2, so a start-up that releases on any current can leave the core in the dead band.
     - serious
     - Release on the current of a replica diode (a copy of the branch current into one npn13G2 beside a scaled R2), with hysteresis on ok.
     - startup_margin (startup_dc, 30 samples at slow_cold); settle
     - startup_dc written, not in the sign-off (over 15 minutes a sample)
   * - R7
     - A clamp or a single pull-down on vg leaks 15 to 20 nA at 85 C, over 100 ppm/C.
     - serious
     - Power-down by a series switch in the mirror sources. The start-up pulls vg only through two thick-oxide switches over a current limit, and no thin-oxide gate sits on vg.
     - startup_leak (startup_off); tc at fast_hot
     - startup_leak met: 0.0012, 0.0011 and 0.0031 nA at tt, slow_cold and fast_hot; tc 7.8, 33.8 and 31.7 ppm/C at tt, slow_cold and fast_hot (limit 50)
   * - R8
     - Only the output device is cascoded, so A and B see vdd minus va, which moves 0.21 V over temperature.
     - serious
     - All three branches are cascoded from one bias referred to vdd, so every mirror drain sits about 0.28 V below vdd (see P1).
     - tc, psrr
     - tc 7.8, 33.8 and 31.7 ppm/C at tt, slow_cold and fast_hot (limit 50); psrr 59.4, 58.8 and 62.4 dB at tt, slow_cold and fast_hot (limit 40)
   * - R9
     - A Miller-compensated buffer caps PSRR near 40 dB at 1 kHz.
     - serious
     - Indirect compensation to the split node of the input device with a 30 kohm zero resistor, GBW about 240 kHz.
     - psrr, pm_buf (stab_buf)
     - psrr 59.4, 58.8 and 62.4 dB at tt, slow_cold and fast_hot (limit 40); pm_buf 65.5 deg at tt
   * - R10
     - en_n and the sequencer's reset had no driver.
     - serious
     - en_n comes from an inverter in grove_clkgen, and grove_seq resets asynchronously on en and ok and releases through a two-flop synchroniser.
     - settle_enable (enable)
     - settle_enable met at tt (0.330 ms) by signoff sim on signoff/grove_start.toml, not in CI
   * - R11
     - With 10 pF at vg the core loop crosses over near 120 kHz.
     - minor
     - 15 pF of MIM at vg plus about 15 pF of mirror gates.
     - pm_core, core_crossover (stab_core)
     - pm_core 78.8 deg at tt; core_crossover 39.5 kHz at tt (limit 50)
   * - R12
     - A 1 ms whole-circuit transient in 93 runs of main overruns the CI time.
     - minor
     - main runs one transient of 20 periods from the operating point with the sequencer done, its filter and bias gate started at their settled levels by bench sources.
     - the CPU time of each bench in the README
     - main about 120 s a run at tt on an idle machine; startup and enable in CI at all three corners with 1400 to 1774 s of transient analysis a run; the clean-clone CI run of 627ff35 took 56 min 39 s and 332 min of CPU on 8 cores
   * - P1
     - The output cascode cannot hold its source above va when warm: va falls to about 0.46 V at 85 C while the top of R3 must reach 0.617 V.
     - serious
     - Already in the first cut: one cascode bias referred to vdd for all three branches, so the mirror drains match whatever va and the tap voltage are.
     - tc, psrr
     - tc 7.87, 33.95 and 31.94 ppm/C at tt, slow_cold and fast_hot (limit 50); at 85 C on 1.14 V (outside the lock's corners) the core bench, reached by a temperature sweep, shows the output cascode CO 15.7 mV over saturation and the amplifier's ML1C at -19.7 mV, under the 50 mV of the headroom rows, so the case still holds there (crossings in signoff/pending)
   * - P2
     - No row checks the trim codes, so a swapped trim bit or a short range passes every locked row.
     - serious
     - A trim bench steps all 16 codes and rows hold both end points, the smallest and largest step and the order.
     - trim_low, trim_high, trim_step_min, trim_step_max, trim_order (trim)
     - trim rows met at tt, slow_cold and fast_hot (-3.35 to -3.36 %, +2.93 to +2.94 %, steps 0.418 to 0.422 %, none out of order)
   * - D1
     - The thin-oxide mirror gates draw 1 to 6 nA each of tunnelling current from vg, which the amplifier must supply as an input error outside the chopper (found in simulation, doc/notes/grove_core-gate-leakage.md).
     - serious
     - The amplifier's tail doubled (input gm about 31.5 uS), the bias copies on vgf cut from 250 to 40 um2, 51 pF of MIM at vg to hold the crossover, and R1 shortened by 1.2 % to centre the slope (doc/notes/tc-fast-hot.md).
     - tc at every corner
     - tc 7.8, 33.8 and 31.7 ppm/C at tt, slow_cold and fast_hot (limit 50)
   * - M1
     - main read vref before it settled: its filter started from a tap mean pulled towards 0.6 V.
     - serious
     - Slow nodes started at their settled levels by released bench sources.
     - vref_settled (main, 30 samples)
     - met, 2.2 uV at worst
   * - F1
     - The ripple figure integrated a one-point vector named like the node, so it read a constant.
     - serious
     - tb/inc/ripple.inc names its results apart from the nodes, takes the window's mean out and prints the 200 kHz component from in-phase and quadrature sums (doc/notes/main-ripple-constant.md).
     - ripple (main, 30 samples, three corners); tests/tools/ripple.test (100 uV sine, twice that, quadrature with 100 and 400 kHz, constant, missing node, short run)
     - tests/tools/ripple.test 6 of 6 pass; ripple 0.94 to 11.5 uV over 30 samples at tt, 0.71 to 4.8 and 0.54 to 33.5 uV at slow_cold and fast_hot, where three samples give no figure (open)
   * - F2
     - The start-up's vg-gated sink held ok low at the running current, and its unlimited pull-down dragged vg far below its running level.
     - serious
     - Revised grove_startup: replica against a fixed always-on threshold, hysteresis as a fraction of that threshold, vg pulled only through two thick-oxide switches over a current limit of about 1 uA (doc/notes/grove_startup-revision.md).
     - settle, settle_enable, vref_peak_v and vref_final_v (startup, enable); ok high in the state check of every static bench
     - startup and enable met settle at tt and fast_hot on the revised core (0.380 and 0.287 ms, enable 0.321 and 0.232 ms); slow_cold gave no figure there; outside CI
   * - F3
     - The core and amplifier cascode biases are I times R drops, so the cascodes leave saturation at slow_cold and the mirror loses margin at fast_hot.
     - serious
     - The cascode gates of the core come from MCB, a diode copy of the mirror device at about 2.8 times its current density, and the amplifier's from MPC (a copy of its current sources) and a stack of three load units; the cascodes are long with their wells on their sources, and ML2C is gone (doc/notes/grove_core-cascode-bias.md, doc/notes/grove_ea-cascode-bias.md).
     - core_headroom and ea_headroom (core bench, vds minus vdss of every mirror device, current source, load and cascode)
     - core_headroom 86.9, 62.9 and 120.4 mV, ea_headroom 88.1, 78.5 and 74.7 mV at tt, slow_cold and fast_hot (limit 50 mV); smallest over 30 samples at tt 73 and 69 mV
   * - F4
     - No operating point at slow_cold or fast_hot, and no bench noticed.
     - serious
     - npn13G2 self-heating off (selft=0) in grove_core and grove_startup, which removes the fast_hot divergence; below 27 C the benches start from a dc temp sweep out of 27 C (tb/inc/corner_start.inc, cause still open, doc/notes/corner-operating-point.md).
     - every row at every corner
     - every row gives a figure at tt, slow_cold and fast_hot; three of 90 ripple samples at the corners still fail their operating point
   * - F5
     - The start-up comparator node floated during the supply ramp, so ok could rise with the core off.
     - serious
     - A weak always-on pull-down on the comparator node in the revised grove_startup.
     - settle at every corner; tb/blocks/startup_ramp.sp (static clock, by hand)
     - one kick at every corner in tb/blocks/startup_ramp.sp; settle met at tt and fast_hot
   * - F6
     - A fallback that converges to a wrong state raises no error, so its figure would pass.
     - serious
     - Every bench checks the state it reached before it prints (doc/notes/bench-state-checks.md), and main and the start-up benches check that each transient reached its end.
     - the state checks, on every run
     - A run in a wrong state stops with its state printed and no figure: at the crossings ss_hot and ff_hot_low the failed operating points stopped that way (make crossings).
   * - F7
     - The mirror gates' tunnelling current into vg is an unchopped offset at ff and 85 C.
     - serious
     - As D1: the amplifier's tail doubled (input gm about 31.5 uS), the bias copies on vgf cut to 40 um2, 51 pF of MIM at vg, and R1 shortened to centre the slope between the corners (doc/notes/tc-fast-hot.md).
     - tc at every corner
     - tc 7.8, 33.8 and 31.7 ppm/C at tt, slow_cold and fast_hot (limit 50); the 30 ppm/C stretch is missed at slow_cold and fast_hot
   * - F8
     - Notes and README said more than the decks did, and the kit's install path was named in files.
     - serious
     - Notes and README were brought to what the decks do, one trim span is given, and the kit is found through $PDK_ROOT only.
     - the README's commands run by CI (make test); a newcomer's run of the README was not done
     - make test runs the README's test command in CI
   * - V1
     - The bias low-pass made the amplifier's tail current lag vg by hundreds of microseconds after a start.
     - serious
     - MBY bypasses the bias rhigh while fast is high (doc/notes/grove_core-bias-bypass.md).
     - tail_ua printed by startup and enable when ok rises; settle and settle_enable
     - tail current when ok rises is 0.81 to 0.86 of its final value at every corner after a ramp and after enable (C4)
   * - V2
     - ngspice holds .ic only in a transient's operating point, so .ic cannot set the sequencer's done state for .ac and .noise.
     - minor
     - The static benches set the done state with .nodeset on the sequencer's and clock generator's nodes, written by make from short runs (tools/raw_nodeset.tcl).
     - fast_noise, fast_psrr, fast_stab_core, fast_stab_buf
     - fast under 5 uV on every static bench at tt, slow_cold and fast_hot
   * - V3
     - No continuation gave .noise and .ac an operating point at the corners.
     - serious
     - As F4: self-heating off for fast_hot, and at the cold corners a dc temp sweep that sets the analog hints before each bench's own operating point.
     - noise, psrr, pm_core, pm_buf at every corner
     - noise, psrr, pm_core and pm_buf give figures at every corner and meet their rows: psrr 59.4, 58.8 and 62.4 dB, pm_core 74.3, 72.0 and 76.8 deg, pm_buf 65.9, 67.5 and 64.5 deg
   * - V4
     - Mirror and amplifier thermal noise put fast_hot at the noise limit.
     - serious
     - The amplifier's current doubled for D1; the mirror branches were not resized, because the noise row holds at fast_hot without it.
     - noise at fast_hot, with the largest contributors printed
     - noise 27.3, 25.7 and 31.6 uVrms at tt, slow_cold and fast_hot (limit 40; the 30 uV stretch is missed at fast_hot)
   * - C1
     - vref ran to 0.91 to 0.96 V for about 15 us after each start, because the buffer was released with its input below the NMOS pair's range.
     - serious
     - The buffer follows its input through a switch, with its output device and sink off, until a second sequencer output (follow, 64 of the 96 cycles) hands over (doc/notes/grove_buf-start.md).
     - startup_peak, enable_peak (0.63 V at most) at every corner
     - largest vref 0.5991 (tt), 0.6005 (slow_cold) and 0.5946 V (fast_hot) after a ramp, the same within 0.2 mV after enable: met
   * - C2
     - The settle rows were judged outside CI, and not at slow_cold.
     - serious
     - startup and enable are in signoff/grove.toml at every corner. The enable bench reaches the disabled state from a supply ramp (doc/notes/enable-disabled-state.md). The iterations of each part are printed; a lighter comb stopped while the sequencer counted, so the dense one stays (doc/notes/transient-cpu-time.md).
     - settle, settle_enable in CI
     - settle 0.428, 0.535 and 0.423 ms, settle_enable 0.418, 0.523 and 0.413 ms at tt, slow_cold and fast_hot (limit 1 ms): met
   * - C3
     - Nothing showed regulation at 85 C on 1.14 V.
     - serious
     - main and the ramp start run there in make crossings; the operating-point hints on their real nodes let main converge there (doc/notes/crossings-hot-low.md).
     - make crossings (ss_hot, ff_hot_low)
     - main regulates at both (0.6030 and 0.5961 V); the static benches' operating point still fails there, and reached by a sweep the core shows CO and ML1C under their 50 mV headroom: open
   * - C4
     - The amplifier's tail carried 0.022 uA when ok rose after an enable.
     - serious
     - The start-up's sense copy is cascoded like the branches, so ok waits for the cascode bias (doc/notes/start-release-before-cascodes.md).
     - startup_tail, enable_tail (0.5 at least) at every corner
     - 0.81, 0.86 and 0.81 after a ramp, 0.81, 0.86 and 0.80 after enable: met
   * - C5
     - The ripple figure was the output's settling ramp.
     - serious
     - A line is fitted with the window's Fourier series and taken out, and main stops above 2 mV of drift over the window (doc/notes/main-ripple-ramp.md).
     - ripple (30 samples, three corners); tests/tools/ripple.test with a ramp and a ramp plus a sine
     - ripple.test 11 of 11; the ripple row's figures are in the README
   * - C6
     - Three of 90 main runs gave no figure.
     - minor
     - One operating-point hint named a node that does not exist, and ngspice dropped its whole line (doc/notes/nodeset-line-dropped.md).
     - ripple over all 90 runs
     - the three samples give figures by hand runs; the whole mismatch run is in the README
   * - E1
     - A follower with its sink on would drag the tap down through the bypass.
     - serious
     - The sink is off while the buffer follows, and the hand-over comes before fast falls.
     - tap_filt_mv and filt_vref_mv printed just before the hand-over
     - filter output minus vref 0.013 to 0.12 mV; tap minus filter output 1.25 to 3.86 mV against 1 mV aimed at, because the tap is still rising with a 61 to 71 us time constant (its 600 kohm source into the bypassed filter), not because of a load (doc/notes/start-tap-time-constant.md; handover_tap_error in signoff/pending)
   * - E2
     - The final-value check rejected good runs.
     - serious
     - The final value is the mean of the tap plus the buffer's offset, to which the filter settles once its bypass is open. The record goes on in 50 us parts until the output's own mean is within 0.25 % of it.
     - a slow_cold start recorded to 2.5 ms, outside CI (make long-start)
     - the short record's final value is 0.020 % under the long record's and its settle time 2.9 us shorter, inside 0.05 % and 20 us
   * - E3
     - The start benches add to CI time.
     - minor
     - The start benches come first in signoff/grove.toml, and the planted faults stay on short benches.
     - the recorded CI time
     - see the README
   * - E4
     - A late clock leaves the offset unchopped and fast high.
     - minor
     - None in the circuit; the behaviour is recorded.
     - late_clock (make order), outside CI
     - ok at 55.3 us, vref 0.4985 V before the clock arrives (the tap still rising with its 71 us time constant, doc/notes/start-tap-time-constant.md), then hand-over 0.535 ms, release 0.695 ms, settle 0.537 ms, largest vref 0.6002 V
   * - E5
     - A 100 ns low pulse on en re-bypasses the filter.
     - minor
     - None yet; the behaviour is recorded.
     - en_glitch (make order), outside CI
     - ok stays high, fast high again for 487.5 us, vref within 0.5988 to 0.6026 V, 200 kHz component 0.59 uV at tt; no row is missed, the reset on en is kept

