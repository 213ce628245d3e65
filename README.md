# GROVE

GROVE is a 0.6 V, microwatt, chopper-stabilised bandgap reference on IHP SG13G2. It feeds the VCO and crystal-oscillator regulators of a sub-GHz FSK transmitter. Flicker noise of a reference's error amplifier reaches the oscillators through their supply-pushing gain, so the amplifier is chopped at 200 kHz and the two unchopped parts, the core mirror and the output buffer, are kept quiet by device area. The main figure is the output noise from 10 Hz to 10 kHz, which must stay under 40 uVrms at a supply current of 12 uA at most.

A current-mode (Banba) core sums a PTAT and a CTAT current in three cascoded PMOS branches over npn13G2 diodes at 1:8 (24 and 192 separate units) and rppd resistors. The chopped folded-cascode amplifier holds the two diode nodes equal and drives the mirror gates. The third branch drops its current across a tapped rppd string, a 4-bit selector picks the trimmed 0.6 V, a two-section rhigh and MIM filter removes the chopping ripple, and a two-stage buffer drives the regulators' 10 pF reference input. A start-up circuit pulls the mirror gates down until a replica diode carries current, and a small sequencer bypasses the filter for 96 clock cycles after that.

```
 clk ─1k─► clkgen ─p1,p2──────► ea (chopped) ─vg─► core ─t0..t15─► tapsel ─► filter ─► buf ─► vref (0.6 V, 10 pF)
   en ───►   │ clko, en_n        ▲ va, vb ◄────────┘ │  │ iamp, ibuf (RC-filtered)  ▲ fast
             ▼                   │                   │  └─► ea, buf     trim[3:0]   │
            seq ◄── ok ── startup ◄── sense ─────────┘                              │
             └──────────────────────────────────────── fast ───────────────────────┘
```

## Results

All figures come from the schematic netlists (the layout is not finished) and from `signoff sim signoff/grove.toml BENCH --corner CORNER` runs of the committed benches, with 30 samples where a row has samples. Rows marked open are in `signoff/pending` with their reasons. No figure here comes from the model, which is not built yet.

| Row | Limit | tt | slow_cold | fast_hot | Run | Status |
|---|---|---|---|---|---|---|
| vref_typ | 0.597 to 0.603 V | 0.59965 V | | | main | met |
| idd | 12 uA at most | 10.19 uA | | | main | met |
| vref | 0.585 to 0.615 V | 0.59965 V | 0.6015 V | 0.5961 V | main | met |
| spread | 0.833 % sigma/mean (2.5 % at 3 sigma) | 0.445 % over 30 samples | | | main | met |
| ripple | 100 uV peak | 1.19 uV, 0.94 to 11.5 uV over 30 samples | 0.96 uV; 0.71 to 4.8 uV over 28 samples, samples 10 and 12 give no figure (operating point) | 12.6 uV; 0.54 to 33.5 uV over 29 samples, sample 9 gives no figure (operating point) | main | open (a sample without a figure) |
| tc | 50 ppm/C | 7.8 | 33.8 | 31.7 | tc | met |
| tc_stretch | 30 ppm/C | 7.8 | 33.8 | 31.7 | tc | missed at slow_cold and fast_hot (stretch, gates nothing) |
| noise | 40 uVrms | 27.3 | 25.7 | 31.6 | noise (.noise estimate) | met |
| noise_stretch | 30 uVrms | 27.3 | 25.7 | 31.6 | noise | missed at fast_hot (stretch) |
| psrr | 40 dB at 1 kHz | 59.4 dB | 58.8 dB | 62.4 dB | psrr | met |
| pm_core | 50 deg | 74.3 deg | 72.0 deg | 76.8 deg | stab_core | met |
| pm_buf | 50 deg | 65.9 deg | 67.5 deg | 64.5 deg | stab_buf | met |
| settle | 1 ms | 0.380 ms | no figure (time limit) | 0.287 ms | startup (signoff/grove_start.toml, not in CI) | open |
| settle_enable | 1 ms | 0.321 ms | no figure (operating point) | 0.232 ms | enable (signoff/grove_start.toml, not in CI) | open |
| startup_final, enable_final (project) | 0.585 to 0.615 V | 0.5993 V, 0.5993 V | no figure | 0.5949 V, 0.5949 V | startup, enable | open at slow_cold |
| model, logic_* | | not built | | | | open |
| core_crossover (project) | 50 kHz | 39.7 kHz | 45.0 kHz | 34.2 kHz | stab_core | met |
| fast_* (project) | 0.1 V | under 5 uV of fast on every static bench at every corner | | | noise, psrr, stab_core, stab_buf | met |
| trim rows (project) | -3.4 to -3.0 %, 2.6 to 3.0 %, steps 0.3 to 0.5 %, none out of order | -3.36 %, +2.94 %, 0.419 to 0.420 % | -3.35 %, +2.93 %, 0.419 % | -3.36 %, +2.94 %, 0.420 to 0.422 % | trim | met |
| dvbe_sigma (project) | 0.63 mV | 0.585 mV over 30 samples | | | core | met |
| core_headroom, ea_headroom (project) | 50 mV | 86.9, 88.1 mV | 62.9, 78.5 mV | 120.4, 74.7 mV | core | met |
| ok_running (project) | 0.9 of the supply | 0.99991 | 0.99992 | 0.99983 | core | met |
| startup_leak (project) | 0.3 nA | 0.0012 nA | 0.0011 nA | 0.0031 nA | startup_off | met |

Rows that the lock judges at tt only (vref_typ, idd, spread, dvbe_sigma) were not run at the other corners, except dvbe_sigma, whose 30 samples give 0.50 mV at slow_cold and 0.75 mV at fast_hot (28 and 25 samples gave a figure, doc/notes/corner-operating-point.md). The noise figure is an estimate from `.noise` with the chopper switches held in one phase and the flicker of the chopped devices (the amplifier's input pair and its top current sources) taken out, because chopping moves it to 200 kHz. The bench prints its largest contributors.

## Start-up

The reference starts from a 10 us supply ramp and from enable on a steady supply, with the clock running (tb/startup.sp and tb/enable.sp, in the sign-off at every corner). The start-up pulls the mirror gates down until the replica diode carries current and raises ok. The sequencer then holds fast (the filter bypass) high for 96 clock cycles and follow high for the first 64 of them. While follow is high the buffer's output is joined to its input through a switch, with its output device and sink off, so vref follows the tap up and never overshoots it. At the hand-over the buffer's loop takes over, and the bypass still has 160 us to clear what the hand-over leaves (doc/notes/grove_buf-start.md).

Each start bench records until 50 us after the bypass is released, and longer in 50 us parts (eight at most) until the output's mean over the last 50 us is within 0.25 % of the final value. The final value is the mean of the tap plus the buffer's offset over that window, because the filter has no DC load and settles to the mean of the tap once its bypass is open. Figures from `signoff sim signoff/grove.toml startup enable --corner tt,slow_cold,fast_hot`, schematic:

| Figure | startup tt | startup slow_cold | startup fast_hot | enable tt | enable slow_cold | enable fast_hot |
|---|---|---|---|---|---|---|
| ok rises (ms after the start) | 0.0554 | 0.0818 | 0.0301 | 0.0450 | 0.0704 | 0.0220 |
| hand-over (ms) | 0.3825 | 0.4075 | 0.3575 | 0.3725 | 0.3975 | 0.3475 |
| bypass released (ms) | 0.5425 | 0.5675 | 0.5175 | 0.5325 | 0.5575 | 0.5075 |
| settle, 0.5 % (ms) | 0.428 | 0.535 | 0.423 | 0.418 | 0.523 | 0.413 |
| largest vref after ok (V) | 0.59907 | 0.60046 | 0.59456 | 0.59907 | 0.60030 | 0.59455 |
| final value (V) | 0.59942 | 0.60172 | 0.59483 | 0.59942 | 0.60168 | 0.59483 |
| tap minus filter output before the hand-over (mV) | 1.26 | 3.86 | 2.32 | 1.25 | 3.80 | 2.33 |
| filter output minus vref before the hand-over (mV) | 0.013 | 0.031 | 0.121 | 0.013 | 0.031 | 0.121 |
| tail current when ok rises, fraction of final | 0.807 | 0.857 | 0.810 | 0.806 | 0.859 | 0.799 |
| record after the release (50 us parts) | 1 | 4 | 1 | 1 | 3 | 1 |

The settle times are counted from the start of the ramp and from the enable edge. Each ends about 45 us after the hand-over, or, at slow_cold, within the release step. The tap sits 1.3 to 3.9 mV above the filter output just before the hand-over, more than the 1 mV aimed at, and the cause is not found yet (signoff/pending).

## Crossings

The lock's three corners pair slow transistors with cold and fast with hot. `make crossings` runs the shortest bench of each block once at the other pairings that the specification's ranges allow, from `signoff/grove_crossings.toml` (which adds these corners and the block benches of `tb/blocks/` to `signoff/grove.toml`), and writes the table below from that run's `spec/values.csv`. It is not part of CI. The block rows in that configuration take their limits from the plan's budgets (10 to 30 ns of dead time, 96 cycles of fast, a tap path under 50 kohm, 70 dB of filter loss at 200 kHz, 0.3 % at the bypass release).

| Corner | MOS | Supply | Temperature | rppd, rhigh, MIM, HBT |
|---|---|---|---|---|
| ss_hot | ss | 1.14 V | 85 C | wcs |
| ff_cold | ff | 1.14 V | -20 C | bcs |
| ff_hot_low | ff | 1.14 V | 85 C | bcs |
| ss_cold_bcs | ss | 1.14 V | -20 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |

<!-- crossings begin -->
| Row | Unit | ss_hot | ff_cold | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| trim_low | % | -3.33029 | -3.38748 | -3.36185 | -3.38795 | -3.32684 |
| trim_high | % | 2.91469 | 2.96347 | 2.93979 | 2.96442 | 2.90893 |
| trim_step_min | % | 0.416173 | 0.423166 | 0.419575 | 0.423466 | 0.414991 |
| trim_step_max | % | 0.416481 | 0.424094 | 0.421397 | 0.423559 | 0.41789 |
| trim_order |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| startup_leak | nA | 0.00131022 | 0.00108104 | 0.00267339 | 0.00108047 | 0.00307701 |
| clkgen_dead_12 | ns | 27.84 | 13.19 | 17.1 | 19.58 | 15.57 |
| clkgen_dead_21 | ns | 27.78 | 13.37 | 17.28 | 19.56 | 15.51 |
| seq_cycles_ok |  | 96.0004 | 96.0004 | 96.0002 | 96.0004 | 96.0002 |
| seq_cycles_en |  | 96.00034 | 96.0003 | 96.0003 | 96.00036 | 96.00028 |
| tapsel_path | kohm | 21.5025 | 11.5972 | 10.6357 | 29.4806 | 8.92532 |
| filter_attenuation | dB | 83.77442 | 75.62421 | 71.43161 | 75.62425 | 83.77438 |
| filter_release | % | 0.003756003 | 0.01703941 | 0.02202043 | 0.01340359 | 0.01330501 |
| buf_pm | deg | 61.6604 | 65.7342 | 62.1249 | 63.57 | 67.6835 |
<!-- crossings end -->

The table above was written by `make crossings` on the revised core. At ss_hot and ff_hot_low (85 C at 1.14 V) the operating point of the whole-chip static benches (core, noise, psrr, stab_core, stab_buf) fails, so those benches give no figure there and their rows are missing from the table; trim, which starts at 27 C and sweeps to the corner's temperature, gives figures there. At ff_cold, ss_cold_bcs and ff_hot_wcs the static benches converge. In that run the two seq rows asked for exactly 96 while the bench measures 96.0002 to 96.0004 periods, and buf_off (0.013 mV) was refused for its unit; both rows were corrected afterwards and not run again. The gaps are listed in `signoff/pending`.

## Getting started

The project needs the IHP SG13G2 kit (0.3.0) under `$PDK_ROOT`, ngspice 45, xschem, Yosys with read_slang, Tcl 8.6, OpenROAD with the stock flow under `$FLOW_HOME`, and `signoff`, the project's sign-off tool. On a fresh machine of this kind, build everything and run the whole reference at typical with

```
make all && signoff sim signoff/grove.toml main --corner tt --samples 0
```

and run all of CI (the build, the tests of our own tools and the whole sign-off) with

```
make test
```

`signoff run signoff/grove.toml` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every figure not yet met and every part of the specification not built yet.

Two more targets run outside CI and their results are recorded below: `make crossings` (the specification's other pairings of process, supply and temperature) and `make order` (the clock arriving late, and a short low pulse on en).

## Blocks

| Cell | Source | Ports |
|---|---|---|
| grove_core | xschem/grove_core.sch | vdd vss en_n vg va vb iamp ibuf sense t0 .. t15 fast |
| grove_ea | xschem/grove_ea.sch | vdd vss en_n inp inn out ibias p1 p1b p2 p2b |
| grove_clkgen | xschem/grove_clkgen.sch | vdd vss en clk p1 p1b p2 p2b clko en_n |
| grove_startup | xschem/grove_startup.sch | vdd vss en vg sense ok okb |
| grove_tapsel | xschem/grove_tapsel.sch | vdd vss t0 .. t15 trim0 trim1 trim2 trim3 out |
| grove_filter | xschem/grove_filter.sch | vdd vss in out fast |
| grove_buf | xschem/grove_buf.sch | vdd vss en_n inp inn out ibias follow |
| grove_seq | rtl/grove_seq.sv | clk en ok fast follow vdd vss |
| grove | spice/grove.spice | vdd vss en clk trim0 trim1 trim2 trim3 vref |

The buffer's inverting input is a port (inn), which the top level ties to vref, so that the stab_buf bench can break the loop there (doc/notes/grove_buf-feedback-port.md). Each bias port (iamp into grove_ea, ibuf into grove_buf) carries about 0.3 uA from a PMOS copy in the core whose gate sees vg through its own rhigh and MIM low-pass. grove_core takes fast, which bypasses that rhigh during a start so that the biases follow vg (doc/notes/grove_core-bias-bypass.md). grove_startup gives okb as well as ok, and okb drives the buffer's en_n, so the output is held at vss until the reference has started. grove_seq gives follow as well as fast, and the buffer follows its input through a switch while follow is high (doc/notes/grove_buf-start.md). The start-up's sense copy in grove_core is cascoded like the branches, so ok rises only once the cascode bias has arrived (doc/notes/start-release-before-cascodes.md). The sequencer is mapped to the kit's standard cells by `flow/grove_seq.tcl` (run by `yosys -c`) and written as a SPICE subcircuit by `tools/verilog_to_spice.tcl`. Its operating point, and the clock generator's, need a level on every node, which `make` takes from short runs of `tb/state/*.sp` (doc/notes/operating-point-convergence.md).

Trim code 8 (trim3 high) is the untrimmed mid code. The trim spans -3.2 % to +2.8 % of 0.6 V in 0.4 % steps.

## Benches

Every bench is a plain ngspice deck under `tb/` that includes `spice/grove.spice`, feeds the supply through 10 ohm and the clock through 1 kohm with 2 ns edges, and loads vref with 10 pF. Benches that hold the clock static start from the sequencer's done state and print v(fast) and the supply current. Block benches that were used to size each cell are under `tb/blocks/` and are not part of the sign-off.

| Bench | What it runs | Figures | CPU time (tt, slow_cold, fast_hot) |
|---|---|---|---|
| main | 4 chopping periods to find the chopped mean of the core output, then 20 periods from a filter charged to it, with breakpoints at the clock edges | vref, idd_ua, ripple_uv (200 kHz Fourier component with the mean and a fitted line taken out), vref_drift_uv (the line's change over the window, 2 mV at most) | about 100 s a run at each corner (doc/notes/transient-cpu-time.md) |
| tc | trim search at 27 C, then -20 to 85 C by temperature sweeps from 27 C, clock held low | tc_ppm, trim_code, slope_ppm | 208 s for the three corners |
| noise | .noise from 10 Hz to 10 kHz, then tools/noise_report.tcl and tools/fm.tcl (supply pushing gain 20 MHz/V, 10 kHz deviation) | noise_uvrms, noise_with_flicker_uvrms, fm_hz, snr_db, phase_noise_1khz_dbc | 41 s for the three corners before the FM figures, 11 s at tt with them |
| psrr | .ac on the supply | psrr_db at 1 kHz, 100 Hz and 10 kHz | 33 s for the three corners |
| stab_core | Middlebrook double injection at the amplifier output | pm_deg, fc_khz | 33 s for the three corners |
| stab_buf | the same at the buffer's feedback input, 10 pF load | pm_deg, fc_khz | 37 s for the three corners |
| trim | all 16 codes, each solved at 27 C and carried to the corner's temperature by a sweep | trim_low_pct, trim_high_pct, step_min_pct, step_max_pct, out_of_order | 245 s for the three corners |
| core | operating point, 30 samples at tt for the bipolar matching | dvbe_mv, vb_minus_va_mv, core_margin_mv, ea_margin_mv, ok_fraction | 34 s for the three corners, 5 to 20 s a sample |
| startup_off | grove_startup alone, released, vg held | vg_leak_na | under 1 s |
| startup, enable | from a supply ramp, or from enable after a ramp with en low, to 50 to 400 us after the filter bypass is released, clock running | settle_ms, ok_ms, handover_ms, release_ms, tap_filt_mv, filt_vref_mv, tail_ua, tail_fraction, vref_peak_v, vref_final_v, supply_ua | 36 to 45 min a run with eight runs sharing 8 cores (290,000 to 390,000 Newton iterations) |
| logic_flow | grove_seq through the stock OpenROAD flow at the slow and fast corners with a 5 % derate, then OpenSTA on the routed database (doc/notes/grove_seq-flow.md) | setup_slack_ns, hold_slack_ns, route_violations | about 75 s |
| tests/tools/*.test | the ripple measurement (tb/inc/ripple.inc), the noise report, the FM figures, the netlist writer and the crossings table writer, each on inputs with a known answer and on missing or garbled ones | | seconds, in `make check-tools` |

Each bench checks the state it reached before it prints a figure (doc/notes/bench-state-checks.md): vref between 0.55 and 0.65 V, a supply current of 4 to 16 uA, ok high and fast low, and a loop gain above 20 dB at 10 Hz on the stab benches. A run that fails the check prints the state it found and stops with an error, which voids it. Static-clock benches print fast_v and core_ua from that check. Below 27 C the static benches and main reach their corner from a `dc temp` sweep out of 27 C (tb/inc/corner_start.inc, doc/notes/corner-operating-point.md). The times are the user CPU time of `signoff sim` runs with one ngspice thread a run, on a machine shared with other runs, so they are upper figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics, xschemrc |
| spice | grove.spice, the top level |
| rtl, flow | grove_seq.sv, its Yosys script (Tcl) and the OpenROAD flow script with its configuration |
| tb | sign-off benches, tb/blocks block benches, tb/state operating-point runs |
| tools | the noise report, the FM figures, the netlist writer, the nodeset writer and the crossings table writer (Tcl) |
| signoff | grove.toml, the copy of the locked grove.limits.toml, pending |
| tests | tcltest files (tests/tools), their inputs (tests/cases), planted faults (tests/faults) |
| doc | design_review.rst, design notes |
