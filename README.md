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

All figures come from the schematic netlists (no layout is drawn yet) and from `signoff sim signoff/grove.toml BENCH --corner CORNER` runs of the committed benches, with the default 30 samples where a row has samples. Rows marked open are in `signoff/pending` with their reasons. No figure here comes from the model, which is not built yet.

| Row | Limit | Figure | Corner | From | Run | Status |
|---|---|---|---|---|---|---|
| vref_typ | 0.597 to 0.603 V | 0.5995 V | tt | schematic | main | met |
| idd | 12 uA at most | 7.92 uA | tt | schematic | main | met |
| vref | 0.585 to 0.615 V | 0.5995 V at tt, no figure at slow_cold and fast_hot (operating point fails) | every | schematic | main | open |
| spread | 0.833 % sigma/mean (2.5 % at 3 sigma) | 0.470 % over 30 samples | tt, 30 samples | schematic | main | met |
| ripple | 100 uV peak | 1.39 uV at the nominal tt run, 0.79 to 14.6 uV over 30 samples at tt, no figure at slow_cold and fast_hot | every, 30 samples | schematic | main | open |
| tc | 50 ppm/C | 38.6 (tt), 5.3 (slow_cold), 109.3 (fast_hot) | every, trimmed at 27 C | schematic | tc | missed at fast_hot |
| noise | 40 uVrms | 29.5 uVrms at tt, no figure at slow_cold and fast_hot | every | schematic, .noise estimate | noise | open |
| psrr | 40 dB at 1 kHz | 60.9 dB at tt | every | schematic | psrr | open |
| pm_core | 50 deg | 78.8 deg at tt (crossover 39.6 kHz) | every | schematic | stab_core | open |
| pm_buf | 50 deg | 65.5 deg at tt (crossover 241 kHz) | every | schematic | stab_buf | open |
| settle | 1 ms | 0.366 ms (tt), 0.468 ms (slow_cold), fast_hot ran out of its 90 minutes | every | schematic | startup (signoff/grove_start.toml, not in CI) | open |
| settle_enable | 1 ms | 0.330 ms (tt), slow_cold and fast_hot not run | every | schematic | enable (signoff/grove_start.toml, not in CI) | open |
| startup_final, enable_final (project) | 0.585 to 0.615 V | 0.5993 V (tt) and 0.6036 V (slow_cold) after a ramp, 0.5993 V (tt) after enable | every | schematic | startup, enable | open at the corners not run |
| model, logic_* | | not built | | | | open |
| trim range and steps (project) | -3.4 to -3.0 %, 2.6 to 3.0 %, steps 0.3 to 0.5 %, none out of order | -3.36 %, +2.94 %, 0.419 to 0.420 % (tt); -3.35 %, +2.93 %, 0.418 to 0.419 % (slow_cold); -3.36 %, +2.94 %, 0.419 to 0.422 % (fast_hot) | every | schematic | trim | met |
| dvbe_sigma (project) | 0.63 mV | 0.594 mV over 30 samples | tt, 30 samples | schematic | core | met |
| startup_leak (project) | 0.3 nA | 0.0012 (tt), 0.0011 (slow_cold), 0.0031 nA (fast_hot) | every | schematic | startup_off | met |
| fast_* and core_crossover (project) | 0.1 V, 50 kHz | 0.1 uV of fast on every static bench and 39.6 kHz at tt | every | schematic | noise, psrr, stab_core, stab_buf | open at the corners |

The noise figure is an estimate from `.noise` with the chopper switches held in one phase and the flicker of the chopped devices (the amplifier's input pair and its top current sources) taken out, because chopping moves it to 200 kHz. With that flicker left in, the tt figure is 69.7 uVrms. The bench prints its largest contributors: the core mirror devices B and O (17.1 and 11.0 uVrms), the filter's second resistor (7.8 uVrms) and R1 (6.8 uVrms).

The reference starts from a 10 us supply ramp and from enable with one kick of the start-up, with the clock running (tb/startup.sp and tb/enable.sp, `signoff sim signoff/grove_start.toml startup --corner CORNER`). These two benches record 1.4 ms each and took 80 to 88 minutes of CPU a run on a loaded machine (about 55 minutes alone), so they sit in their own configuration, `signoff/grove_start.toml`, which includes `signoff/grove.toml` and is not run in CI. Their figures:

| Figure | startup, tt | startup, slow_cold | enable, tt |
|---|---|---|---|
| ok rises | 37.4 us | 51.6 us | 2.0 us after enable |
| amplifier tail current when ok rises | 0.95 uA | 0.92 uA | 1.40 uA |
| filter bypass released | 0.523 ms | 0.538 ms | 0.488 ms after enable |
| settle (within 0.5 % of final) | 0.366 ms | 0.468 ms | 0.330 ms after enable |
| final vref | 0.5993 V | 0.6036 V | 0.5993 V |
| largest vref after ok rises | 0.961 V | 0.911 V | 0.941 V |
| supply current at the end | 7.84 uA | 6.91 uA | 7.84 uA |

The fast_hot start did not finish within its 90 minutes, and enable was not run at slow_cold or fast_hot. The largest vref is a single excursion of about 15 us just after ok rises, while the tap is still below the buffer's input range (doc/notes/grove_buf-start.md); it is listed in `signoff/pending`.

## Getting started

The project needs the IHP SG13G2 kit (0.3.0) under `$PDK_ROOT`, ngspice 45, xschem, Yosys with read_slang, Tcl 8.6 and `signoff`, the project's sign-off tool. On a fresh machine of this kind, build everything and run the whole reference at typical with

```
make all && signoff sim signoff/grove.toml main --corner tt --samples 0
```

and run all of CI (the build, the tests of our own tools and the whole sign-off) with

```
make test
```

`signoff run signoff/grove.toml` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every figure not yet met and every part of the specification not built yet.

## Blocks

| Cell | Source | Ports |
|---|---|---|
| grove_core | xschem/grove_core.sch | vdd vss en_n vg va vb iamp ibuf sense t0 .. t15 fast |
| grove_ea | xschem/grove_ea.sch | vdd vss en_n inp inn out ibias p1 p1b p2 p2b |
| grove_clkgen | xschem/grove_clkgen.sch | vdd vss en clk p1 p1b p2 p2b clko en_n |
| grove_startup | xschem/grove_startup.sch | vdd vss en vg sense ok okb |
| grove_tapsel | xschem/grove_tapsel.sch | vdd vss t0 .. t15 trim0 trim1 trim2 trim3 out |
| grove_filter | xschem/grove_filter.sch | vdd vss in out fast |
| grove_buf | xschem/grove_buf.sch | vdd vss en_n inp inn out ibias |
| grove_seq | rtl/grove_seq.sv | clk en ok fast vdd vss |
| grove | spice/grove.spice | vdd vss en clk trim0 trim1 trim2 trim3 vref |

The buffer's inverting input is a port (inn), which the top level ties to vref, so that the stab_buf bench can break the loop there (doc/notes/grove_buf-feedback-port.md). Each bias port (iamp into grove_ea, ibuf into grove_buf) carries about 0.25 uA from a PMOS copy in the core whose gate sees vg through its own rhigh and MIM low-pass. grove_core takes fast, which bypasses that rhigh during a start so that the biases follow vg (doc/notes/grove_core-bias-bypass.md). grove_startup gives okb as well as ok, and okb drives the buffer's en_n, so the output is held at vss until the reference has started (doc/notes/grove_buf-start.md). The sequencer is mapped to the kit's standard cells by `flow/grove_seq.tcl` (run by `yosys -c`) and written as a SPICE subcircuit by `tools/verilog_to_spice.tcl`. Its operating point, and the clock generator's, need a level on every node, which `make` takes from short runs of `tb/state/*.sp` (doc/notes/operating-point-convergence.md).

Trim code 8 (trim3 high) is the untrimmed mid code. The trim spans -3.2 % to +2.8 % of 0.6 V in 0.4 % steps.

## Benches

Every bench is a plain ngspice deck under `tb/` that includes `spice/grove.spice`, feeds the supply through 10 ohm and the clock through 1 kohm with 2 ns edges, and loads vref with 10 pF. Benches that hold the clock static start from the sequencer's done state and print v(fast) and the supply current. Block benches that were used to size each cell are under `tb/blocks/` and are not part of the sign-off.

| Bench | What it runs | Figures | CPU time at tt |
|---|---|---|---|
| main | 4 chopping periods to find the chopped mean of the core output, then 20 periods from a filter charged to it, with breakpoints at every clock edge | vref, idd_ua, ripple_uv (200 kHz Fourier component with the mean taken out) | 280 s (a mismatch sample) |
| tc | trim search at 27 C, then -20 to 85 C by temperature sweeps from 27 C, clock held low | tc_ppm, trim_code, slope_ppm | 85 s |
| noise | .noise from 10 Hz to 10 kHz, then tools/noise_report.tcl | noise_uvrms, noise_with_flicker_uvrms | 8 s |
| psrr | .ac on the supply | psrr_db at 1 kHz, 100 Hz and 10 kHz | 7 s |
| stab_core | Middlebrook double injection at the amplifier output | pm_deg, fc_khz | 9 s |
| stab_buf | the same at the buffer's feedback input, 10 pF load | pm_deg, fc_khz | 9 s |
| trim | all 16 codes, each solved at 27 C and carried to the corner's temperature by a sweep | trim_low_pct, trim_high_pct, step_min_pct, step_max_pct, out_of_order | 47 s |
| core | operating point, 30 samples for the bipolar matching | dvbe_mv, vb_minus_va_mv | 5 s |
| tests/tools/ripple.test | the ripple measurement (tb/inc/ripple.inc) on signals with a known answer, a missing node and a short run | | under 1 s, in `make check-tools` |
| startup_off | grove_startup alone, released, vg held | vg_leak_na | under 1 s |
| startup, enable | 1.4 ms from a supply ramp or an enable edge, clock running, in signoff/grove_start.toml (not in CI) | settle_ms, ok_ms, release_ms, tail_ua, vref_peak_v, vref_final_v, supply_ua | 80 and 87 min on a loaded machine, about 55 min alone (doc/notes/startup-timestep.md) |

Each bench checks the state it reached before it prints a figure (doc/notes/bench-state-checks.md): vref between 0.55 and 0.65 V, a supply current of 4 to 16 uA, ok high and fast low, and a loop gain above 20 dB at 10 Hz on the stab benches. A run that fails the check prints the state it found and stops with an error, which voids it. Static-clock benches print fast_v and core_ua from that check. The times are the user CPU time of one `signoff sim` run at tt, one ngspice thread a run. At slow_cold and fast_hot the operating point of every bench except tc and trim still fails, and such a run stops after 100 to 265 s of CPU (main 104 s, noise 191 and 264 s).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics, xschemrc |
| spice | grove.spice, the top level |
| rtl, flow | grove_seq.sv and its Yosys script (Tcl) |
| tb | sign-off benches, tb/blocks block benches, tb/state operating-point runs |
| tools | the noise report, the netlist writer and the nodeset writer (Tcl) |
| signoff | grove.toml, the copy of the locked grove.limits.toml, pending |
| tests | tcltest files (tests/tools), their inputs (tests/cases), planted faults (tests/faults) |
| doc | design_review.rst, design notes |
