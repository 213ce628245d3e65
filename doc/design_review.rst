GROVE design review
===================

The plan was reviewed before design work by reading and hand arithmetic, and a second reading added two more cases (P1 and P2). One more fault was found while the first circuit was simulated (D1). Each row names the failing case, how serious it is, the fix in the circuit, and the run that covers it with that run's result now. The results come from the signoff sim runs listed in the README, on the schematic netlists.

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
     - spread met: 0.470 % sigma/mean over 30 samples at tt (limit 0.833 %); dvbe_sigma met: 0.594 mV over 30 samples (limit 0.63 mV)
   * - R2
     - A 5 mV amplifier offset puts a 7 to 10 % triangle on every current gated by vg, and the buffer's sink current carries it to vref as about 1 mV.
     - serious
     - iamp and ibuf come from PMOS copies whose gate sees vg through 4.9 Mohm of rhigh and 15 pF (a 2 kHz pole).
     - ripple (main, 30 samples, three corners)
     - ripple open: 0.79 to 14.6 uV over 30 samples at tt (limit 100 uV), no figure at slow_cold and fast_hot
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
     - noise 29.5 uVrms at tt (limit 40), open at slow_cold and fast_hot
   * - R5
     - Static-clock benches leave the sequencer's state, and so the filter bypass, to the operating point.
     - serious
     - Every static-clock bench starts from nodesets of the done state (every flip-flop node) and prints v(fast) and the supply current.
     - fast_noise, fast_psrr, fast_stab_core, fast_stab_buf; tc prints fast_v
     - fast_v 0.1 uV at tt on every static-clock bench, open at slow_cold and fast_hot, where the operating point fails; every bench now checks ok, fast, vref and the supply current before it prints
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
     - startup_leak met: 0.0012, 0.0011 and 0.0031 nA at tt, slow_cold and fast_hot; tc 38.6 ppm/C at tt and 5.3 at slow_cold (limit 50), 109.3 at fast_hot (missed)
   * - R8
     - Only the output device is cascoded, so A and B see vdd minus va, which moves 0.21 V over temperature.
     - serious
     - All three branches are cascoded from one bias referred to vdd, so every mirror drain sits about 0.28 V below vdd (see P1).
     - tc, psrr
     - tc 38.6 ppm/C at tt and 5.3 at slow_cold (limit 50), 109.3 at fast_hot (missed); psrr 60.9 dB at tt (limit 40), open at slow_cold and fast_hot
   * - R9
     - A Miller-compensated buffer caps PSRR near 40 dB at 1 kHz.
     - serious
     - Indirect compensation to the split node of the input device with a 30 kohm zero resistor, GBW about 240 kHz.
     - psrr, pm_buf (stab_buf)
     - psrr 60.9 dB at tt (limit 40), open at slow_cold and fast_hot; pm_buf 65.5 deg at tt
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
     - main starts from the operating point with the sequencer done and the filter charged to the chopped mean, and records 30 periods.
     - the CPU time of each bench in the README
     - main 280 s a sample with breakpoints at every clock edge, tc 85 s, trim 47 s and noise 8 s at tt; a failed run at a corner stops after 100 to 265 s; startup and enable took 80 to 88 minutes of CPU a run on a loaded machine and run from signoff/grove_start.toml, outside CI
   * - P1
     - The output cascode cannot hold its source above va when warm: va falls to about 0.46 V at 85 C while the top of R3 must reach 0.617 V.
     - serious
     - Already in the first cut: one cascode bias referred to vdd for all three branches, so the mirror drains match whatever va and the tap voltage are.
     - tc, psrr
     - tc 38.6 ppm/C at tt and 5.3 at slow_cold (limit 50), 109.3 at fast_hot (missed)
   * - P2
     - No row checks the trim codes, so a swapped trim bit or a short range passes every locked row.
     - serious
     - A trim bench steps all 16 codes and rows hold both end points, the smallest and largest step and the order.
     - trim_low, trim_high, trim_step_min, trim_step_max, trim_order (trim)
     - trim rows met at tt, slow_cold and fast_hot (-3.35 to -3.36 %, +2.93 to +2.94 %, steps 0.418 to 0.422 %, none out of order)
   * - D1
     - The thin-oxide mirror gates draw 1 to 6 nA each of tunnelling current from vg, which the amplifier must supply as an input error outside the chopper (found in simulation, doc/notes/grove_core-gate-leakage.md).
     - serious
     - None yet; the thick-oxide PMOS does not fit the 1.14 V supply. More amplifier gm or less gate area on vg come next.
     - tc at every corner
     - tc 38.6 ppm/C at tt and 5.3 at slow_cold (limit 50), 109.3 at fast_hot (missed)
