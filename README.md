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

Every figure below comes from the schematic netlists (the drawn blocks are signed off on their own, but the whole-chip rows do not use their extracted netlists yet) and from the `signoff run signoff/grove.toml` of `make test` on commit 627ff35 in a fresh clone, with 30 samples where a row has samples; the start figures come from the same run, where startup and enable run at all three corners. The rows of main (vref_typ, idd, vref, spread, ripple and vref_settled) come instead from `signoff sim signoff/grove.toml main --corner tt,slow_cold,fast_hot --samples 30` on commit b974d70, after main's start was mended (doc/notes/main-settled-start.md). The model rows come from the real-number model, as marked. Rows marked open are in `signoff/pending` with their reasons.

| Row | Limit | tt | slow_cold | fast_hot | Run | Status |
|---|---|---|---|---|---|---|
| vref_typ | 0.597 to 0.603 V | 0.599434 V | | | main | met |
| idd | 12 uA at most | 10.18 uA | | | main | met |
| vref | 0.585 to 0.615 V | 0.599434 V | 0.601857 V | 0.594753 V | main | met |
| spread | 0.833 % sigma/mean (2.5 % at 3 sigma) | 0.607 % over 30 samples (1.82 % at 3 sigma) | | | main | met |
| ripple | 100 uV peak | 0.003 uV; 0.32 to 6.96 uV over 30 samples | 0.002 uV; 0.31 to 6.09 uV over 29 samples, sample 1 gives no figure (doc/notes/main-settled-start.md) | 0.001 uV; 0.34 to 8.20 uV over 30 samples | main | open |
| vref_settled (project) | 0.3 mV from the settled output, every sample | 2.2 uV at worst over 30 samples | | | main | met |
| tc | 50 ppm/C | 7.87 | 33.95 | 31.94 | tc | met |
| tc_stretch | 30 ppm/C | 7.87 | 33.95 | 31.94 | tc | missed at slow_cold and fast_hot (stretch, gates nothing) |
| noise | 40 uVrms | 27.29 | 25.66 | 31.57 | noise (.noise estimate) | met |
| noise_stretch | 30 uVrms | 27.29 | 25.66 | 31.57 | noise | missed at fast_hot (stretch) |
| psrr | 40 dB at 1 kHz | 59.5 dB | 58.8 dB | 62.6 dB | psrr | met |
| pm_core | 50 deg | 74.3 deg | 72.0 deg | 76.8 deg | stab_core | met |
| pm_buf | 50 deg | 65.8 deg | 67.4 deg | 64.4 deg | stab_buf | met |
| settle | 1 ms | 0.428 ms | 0.535 ms | 0.423 ms | startup | met |
| settle_enable | 1 ms | 0.418 ms | 0.523 ms | 0.413 ms | enable | met |
| model | 1.5 mV | 0.038 mV | 0.039 mV | 0.030 mV | model (model against schematic) | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | | logic_bench | met |
| logic_setup, logic_hold, logic_route | 0 ns, 0 ns, 0 | 48.86 ns (slow corner), 0.125 ns (fast corner), 0 | | | logic_flow | met |
| startup_peak, enable_peak (project) | 0.63 V | 0.5991, 0.5991 V | 0.6005, 0.6003 V | 0.5946, 0.5946 V | startup, enable | met |
| startup_final, enable_final (project) | 0.585 to 0.615 V | 0.5994, 0.5994 V | 0.6017, 0.6017 V | 0.5948, 0.5948 V | startup, enable | met |
| startup_tail, enable_tail (project) | 0.5 of the final tail current | 0.807, 0.806 | 0.857, 0.859 | 0.810, 0.799 | startup, enable | met |
| model_box_tc (project, model) | 50 ppm/C | 8.14 | 33.74 | 31.63 | model | met |
| model_vref27 (project, model) | 0.585 to 0.615 V | 0.59953 V | 0.60317 V | 0.59647 V | model | met |
| snr (project) | 20 dB at 20 MHz/V, 10 kHz deviation | 25.26 dB (546 Hz rms) | 25.79 dB (513 Hz) | 23.99 dB (631 Hz) | noise, tools/fm.tcl | met |
| core_crossover (project) | 50 kHz | 39.7 kHz | 45.0 kHz | 34.2 kHz | stab_core | met |
| fast_* (project) | 0.1 V | under 5 uV of fast on every static bench at every corner | | | noise, psrr, stab_core, stab_buf | met |
| trim rows (project) | -3.4 to -3.0 %, 2.6 to 3.0 %, steps 0.3 to 0.5 %, none out of order | -3.36 %, +2.94 %, 0.419 to 0.420 % | -3.35 %, +2.93 %, 0.419 % | -3.36 %, +2.94 %, 0.420 to 0.422 % | trim | met |
| dvbe_sigma (project) | 0.63 mV | 0.599 mV over 30 samples | | | core | met |
| core_headroom, ea_headroom (project) | 50 mV | 86.8, 88.1 mV | 62.9, 78.5 mV | 120.3, 74.7 mV | core | met |
| ok_running (project) | 0.9 of the supply | 0.99991 | 0.99992 | 0.99983 | core | met |
| startup_leak (project) | 0.3 nA | 0.0012 nA | 0.0011 nA | 0.0031 nA | startup_off | met |

Rows judged at tt only (vref_typ, idd, spread, dvbe_sigma and vref_settled) are given at tt only. The noise figure is an estimate from `.noise` with the chopper switches held in one phase and the flicker of the chopped devices (the amplifier's input pair and its top current sources) taken out, because chopping moves it to 200 kHz. The bench prints its largest contributors, and `tools/fm.tcl` turns the same density into residual FM and the phase-noise-limited SNR of "Tracking Phase Noise In Short-Range Radios" (Eq. 43 and 44). The ripple figure is the 200 kHz component with a fitted line taken out, so a settling output does not read as ripple (doc/notes/main-ripple-ramp.md); main also prints the line's change over the window and gives no figure above 2 mV. vref_settled holds main's window to the output that each sample settles to: the tap's chopped mean with nothing drawing on it but the filter's leakage, less that leakage's drop across the filter, plus the buffer's offset.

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

The settle times are counted from the start of the ramp and from the enable edge. Each ends about 45 us after the hand-over, or, at slow_cold, within the release step. The tap sits 1.3 to 3.9 mV above the filter output just before the hand-over, more than the 1 mV aimed at, because it is still rising then with a time constant of about 61 to 71 us at tt (its 600 kohm source into the bypassed filter); nothing loads it (doc/notes/start-tap-time-constant.md, signoff/pending).

### Long record

`make long-start` runs the startup bench once at slow_cold and records on to 2.5 ms after the start (tb/startup_long.sp, `signoff sim signoff/grove_long.toml startup_long --corner slow_cold`, schematic, outside CI; 81 min of CPU, 1,144,000 Newton iterations). The short record's figures agree with the long record's:

| Figure | short record (to 0.768 ms) | long record (to 2.5 ms) | difference | bound |
|---|---|---|---|---|
| final value | 0.601724 V (tap mean plus buffer offset) | 0.601844 V (output mean over the last 50 us) | -0.020 % | 0.05 % |
| settle, 0.5 % | 0.5351 ms | 0.5380 ms | 2.9 us | 20 us |

## Clock and enable order

`make order` runs two starts that the radio can make, at tt, outside CI (`signoff sim signoff/grove_order.toml late_clock en_glitch --corner tt`, schematic).

The crystal oscillator that makes the clock is fed from this reference, so in the radio the clock comes after enable. In `late_clock` the supply and en ramp up over 10 us and the clock starts at 210 us. ok rises at 55.3 us as usual, but the sequencer's reset synchroniser needs clock edges, so fast and follow stay high and the buffer follows the bypassed tap. With the chopper held in one phase the output averages 0.4985 V from 160 to 209 us, 100 mV below its final value. That is not an unchopped offset: the tap, whose source is the 600 kohm of the R3 string below it, is still charging the bypassed filter's 88 pF with a time constant of about 71 us, as a hand run with the clock held low throughout shows (0.5351 V at 200 us, 0.5835 V at 299 us; doc/notes/start-tap-time-constant.md). Once the clock runs the start completes as from a ramp: hand-over at 0.535 ms, release at 0.695 ms, settle 0.537 ms, final value 0.59952 V, largest vref after ok 0.60023 V, tail current when ok rises 0.804 of its final value.

In `en_glitch` the reference runs with the sequencer done and en goes low for 100 ns at 20 us. ok stays high (its lowest is 1.176 V), but the sequencer resets at once, so fast rises and the filter is bypassed again until 487.5 us after the pulse. The output stays between 0.59880 and 0.60264 V in the 80 us after the pulse, and the 200 kHz component from 30 to 80 us after it is 0.59 uV, while the output moves by 1.5 mV over that window. The design review expected about 1.2 mV of ripple there for a 5 mV amplifier offset; the nominal circuit has far less offset, and main's tap carries about 1 mV peak to peak at tt rather than the 40 mV that such an offset would give. Mismatch samples were not run. The sequencer's reset on en is left as it is.

## Model and logic

`model/grove_model.sv` is a real-number SystemVerilog model of the whole reference, with grove_seq's own RTL inside it for the bypass and follow counts (doc/notes/grove_model.md). The `model` bench takes its parameters from short transistor runs at the corner it runs at, runs the model in Icarus over -20 to 85 C in 5 C steps and compares it with the transistor sweep at the same points. The `logic_bench` bench runs a self-checking testbench of grove_seq, alone and inside the model, with a reset test that starts every input at X (doc/notes/grove_seq-bench.md). The `logic_flow` bench takes grove_seq through the stock OpenROAD flow (doc/notes/grove_seq-flow.md); its setup slack is the slow corner's, to the fast output's 50 ns budget, and its hold slack the fast corner's.

Long records run on the model, outside CI. `make model-trim-sweep` runs every code over temperature at the three corners: each code keeps the box TC of code 8 at its corner (8.14, 33.74 and 31.63 ppm/C at tt, slow_cold and fast_hot), because the trim scales the output, and code 0 and code 15 give 0.579409 and 0.617140 V at 27 C at tt. `make model-ripple` records 5 ms (1000 periods) and gives a 200 kHz component of 0.009, 0.008 and 0.019 uV at tt, slow_cold and fast_hot.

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
| trim_low | % | -3.33071 | -3.38746 | -3.36219 | -3.38795 | -3.3269 |
| trim_high | % | 2.91531 | 2.96344 | 2.9403 | 2.9644 | 2.90896 |
| trim_step_min | % | 0.416233 | 0.423151 | 0.419664 | 0.42346 | 0.41501 |
| trim_step_max | % | 0.416569 | 0.424117 | 0.421479 | 0.423565 | 0.417912 |
| trim_order |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| startup_leak | nA | 0.00131022 | 0.00108104 | 0.00267339 | 0.00108047 | 0.00307701 |
| clkgen_dead_12 | ns | 27.84 | 13.19 | 17.1 | 19.58 | 15.57 |
| clkgen_dead_21 | ns | 27.78 | 13.37 | 17.28 | 19.56 | 15.51 |
| seq_cycles_ok |  | 96.0004 | 96.0004 | 96.0002 | 96.0004 | 96.0002 |
| seq_cycles_en |  | 96.00034 | 96.0003 | 96.0003 | 96.00034 | 96.00028 |
| tapsel_path | kohm | 21.5025 | 11.5972 | 10.6357 | 29.4806 | 8.92532 |
| filter_attenuation | dB | 83.77442 | 75.62421 | 71.43161 | 75.62425 | 83.77438 |
| filter_release | % | 0.003756003 | 0.01703941 | 0.02202043 | 0.01340359 | 0.01330501 |
| buf_pm | deg | 61.737 | 65.6324 | 62.0978 | 63.4591 | 67.6007 |
| buf_off | mV | 0.0056594899355 | 0.0020119903533 | 0.0604289724 | 0.00014075406916 | 0.060553170919 |
| noise | uV | no figure | 26.557 | no figure | 29.4351 | 28.3274 |
| noise_stretch | uV | no figure | 26.557 | no figure | 29.4351 | 28.3274 |
| psrr | dB | no figure | 60.87554 | no figure | 56.12683 | 63.52566 |
| pm_core | deg | no figure | 69.0951 | no figure | 70.4772 | 77.5785 |
| pm_buf | deg | no figure | 66.2874 | no figure | 64.0302 | 67.4584 |
| fast_noise | V | no figure | 1.12598e-07 | no figure | 6.18618e-09 | 4.68736e-06 |
| fast_psrr | V | no figure | 1.12598e-07 | no figure | 6.18618e-09 | 4.68736e-06 |
| fast_stab_core | V | no figure | 1.12598e-07 | no figure | 6.18618e-09 | 4.68736e-06 |
| fast_stab_buf | V | no figure | 1.12598e-07 | no figure | 6.18618e-09 | 4.68736e-06 |
| core_crossover | kHz | no figure | 56.9466 | no figure | 53.5329 | 28.838 |
| ok_running |  | no figure | 0.9999 | no figure | 0.999906 | 0.999842 |
| core_headroom | mV | no figure | 66.5528 | no figure | 67.265 | 111.228 |
| ea_headroom | mV | no figure | 94.5912 | no figure | 59.5406 | 71.8729 |
| snr | dB | no figure | 25.4944 | no figure | 24.6007 | 24.9335 |
| vref_typ | V | 0.603009 | no figure | 0.59609 | no figure | no figure |
| vref | V | 0.603009 | no figure | 0.59609 | no figure | no figure |
| idd | uA | 9.0732 | no figure | 11.6245 | no figure | no figure |
| settle | ms | 0.535165 | no figure | 0.431846 | no figure | no figure |
| startup_peak | V | 0.602296 | no figure | 0.594437 | no figure | no figure |
| startup_final | V | 0.603614 | no figure | 0.594798 | no figure | no figure |
| startup_tail |  | 0.609194 | no figure | 0.719168 | no figure | no figure |
<!-- crossings end -->

The table above was written by `make crossings` on commit c6c32d0 (2026-12-24, schematic; the whole-chip static benches' two calls were run by hand with the commands that the target now holds, and the table written from the folders that the target reads). "no figure" marks a bench that was not run there or gave no figure: main and the ramp start run only at ss_hot and ff_hot_low (85 C at 1.14 V), where the lock's corners do not reach; the whole-chip static benches (core, noise, psrr, stab_core, stab_buf) run at all five crossings, but their operating point fails at ss_hot and ff_hot_low. At 85 C on 1.14 V main regulates (vref 0.6030 and 0.5961 V) and the start from a ramp settles in 0.535 and 0.432 ms with no overshoot. Two rows are missed at the crossings: core_crossover at ff_cold (56.9 kHz) and ss_cold_bcs (53.5 kHz) against 50 kHz, where the bcs MIM gives less capacitance at vg (the core loop's phase margin is 69 and 70 deg there), and the headroom rows at ss_hot, whose static operating point is reached only by a temperature sweep (doc/notes/crossings-hot-low.md). Both are listed in `signoff/pending` (crossings).

## Layout

grove_core and grove_ea are drawn, each by one Magic script under `layout/` that places the kit's PCells (made one KLayout session each by `layout/pcells.py`) and wires them with plain boxes; `make layout` writes the GDS into `build/layout/`, and `make layout-png` the pictures below. Each has its own sign-off configuration of kind analog, which `make test` runs before the whole reference:

| Block | Configuration | Checks | Row on the extracted block | Planted fault | Notes |
|---|---|---|---|---|---|
| grove_core, about 117,000 um2 | signoff/grove_core.toml | DRC, LVS (257 devices, 26 ports), extraction (capacitance, 2668 fF of wiring) | core_current, 3 to 11 uA, at tt, slow_cold and fast_hot (tb/blocks/core_op.sp) | tests/faults/core_q_swap.patch: two units of the bipolar array swapped between Q1 and Q2 | doc/notes/grove_core-layout.md |
| grove_ea, about 13,300 um2 | signoff/grove_ea.toml | DRC, LVS (39 devices, 11 ports), extraction (820 fF of wiring) | ea_offset, 5 mV at most over 30 samples at each corner, 1.69 mV at worst (tb/blocks/ea.sp) | tests/faults/ea_input_swap.patch: the input chopper's phase-1 switches take their inputs crossed | doc/notes/grove_ea-layout.md |

Both configurations ended in SIGNOFF PASS after a fresh `make all layout` (2026-12-24; about 20 s of wall time and 40 s of CPU each on 2 cores). LVS compares each layout with the schematic netlist less its `cparasitic` wire-load estimates, which the drawn wiring replaces (doc/notes/grove_core-lvs-wire-loads.md); the estimates stay in the schematics for the whole-chip benches. The whole-chip rows still run on the schematics: the extracted blocks are not in `signoff/grove.toml` yet (`extracted_core` in `signoff/pending`). The bipolar and resistor arrays of grove_core are common-centroid with dummy rings and ends, and the input pair, current sources and chopper switches of grove_ea are symmetric about one axis.

![grove_core layout](doc/layout/grove_core.png)

![grove_ea layout](doc/layout/grove_ea.png)

## Getting started

The project needs the IHP SG13G2 kit (0.3.0) under `$PDK_ROOT`, ngspice 45, xschem, Yosys with read_slang, Tcl 8.6, OpenROAD with the stock flow under `$FLOW_HOME`, and `signoff`, the project's sign-off tool. On a fresh machine of this kind, build everything and run the whole reference at typical with

```
make all && signoff sim signoff/grove.toml main --corner tt --samples 0
```

and run all of CI (the build and layout, the tests of our own tools, the two drawn blocks' sign-off and the whole sign-off) with

```
make test
```

Each `signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every figure not yet met and every part of the specification not built yet.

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
| main | one transient of 20 chopping periods with breakpoints at the clock edges, in which bench sources, released at 44 us, start the ripple filter and the bias gate vgf at the levels they settle to (doc/notes/main-settled-start.md) | vref, idd_ua, ripple_uv (200 kHz Fourier component with the mean and a fitted line taken out), vref_drift_uv (the line's change over the window, 2 mV at most), vref_settled and settle_mv (the settled output and the window's distance from it), free_drift_uv (the free tap's change over its last period before the filter is set, 50 uV at most) | about 120 s a run at tt on an idle machine; 9180 s for the 93 runs at three corners, 8 at a time (doc/notes/transient-cpu-time.md) |
| tc | trim search at 27 C, then -20 to 85 C by temperature sweeps from 27 C, clock held low | tc_ppm, trim_code, slope_ppm | 208 s for the three corners |
| noise | .noise from 10 Hz to 10 kHz, then tools/noise_report.tcl and tools/fm.tcl (supply pushing gain 20 MHz/V, 10 kHz deviation) | noise_uvrms, noise_with_flicker_uvrms, fm_hz, snr_db, phase_noise_1khz_dbc | 41 s for the three corners before the FM figures, 11 s at tt with them |
| psrr | .ac on the supply | psrr_db at 1 kHz, 100 Hz and 10 kHz | 33 s for the three corners |
| stab_core | Middlebrook double injection at the amplifier output | pm_deg, fc_khz | 33 s for the three corners |
| stab_buf | the same at the buffer's feedback input, 10 pF load | pm_deg, fc_khz | 37 s for the three corners |
| trim | all 16 codes, each solved at 27 C and carried to the corner's temperature by a sweep | trim_low_pct, trim_high_pct, step_min_pct, step_max_pct, out_of_order | 245 s for the three corners |
| core | operating point, 30 samples at tt for the bipolar matching | dvbe_mv, vb_minus_va_mv, core_margin_mv, ea_margin_mv, ok_fraction | 34 s for the three corners, 5 to 20 s a sample |
| startup_off | grove_startup alone, released, vg held | vg_leak_na | under 1 s |
| startup, enable | from a supply ramp, or from enable after a ramp with en low, to 50 to 400 us after the filter bypass is released, clock running | settle_ms, ok_ms, handover_ms, release_ms, tap_filt_mv, filt_vref_mv, tail_ua, tail_fraction, vref_peak_v, vref_final_v, supply_ua | transient analysis time of the CI run of 627ff35: startup 1461, 1774 and 1405 s, enable 1508, 1750 and 1400 s at tt, slow_cold and fast_hot (290,000 to 386,000 Newton iterations), with the rest of the sign-off sharing 8 cores |
| logic_flow | grove_seq through the stock OpenROAD flow at the slow and fast corners with a 5 % derate, then OpenSTA on the routed database (doc/notes/grove_seq-flow.md) | setup_slack_ns, hold_slack_ns, route_violations | about 75 s |
| tests/tools/*.test | the ripple measurement (tb/inc/ripple.inc), the settled-output measurement (tb/inc/settled.inc), the noise report, the FM figures, the netlist writer and the crossings table writer, each on inputs with a known answer and on missing or garbled ones | | seconds, in `make check-tools` |

Each bench checks the state it reached before it prints a figure (doc/notes/bench-state-checks.md): vref between 0.55 and 0.65 V, a supply current of 4 to 16 uA, ok high and fast low, and a loop gain above 20 dB at 10 Hz on the stab benches. A run that fails the check prints the state it found and stops with an error, which voids it. Static-clock benches print fast_v and core_ua from that check. Below 27 C the static benches and main reach their corner from a `dc temp` sweep out of 27 C (tb/inc/corner_start.inc, doc/notes/corner-operating-point.md). The times are the user CPU time of `signoff sim` runs with one ngspice thread a run, on a machine shared with other runs, so they are upper figures.

## CI time

`bash .ci/run` on a fresh clone of a947ead, with an empty HOME and `../shared` beside it, on this 8-core machine with nothing else running (2026-12-25): green, 53 min 52 s of wall time and 336 min of CPU (20,082 s user and 62 s system, from `/usr/bin/time -v`); SIGNOFF PASS for grove_core and grove_ea, SIGNOFF OPEN for grove (42 of 43 spec items, the open one, ripple at slow_cold sample 1, listed). main's figures in that run are those of the results table. The sign-off's CPU time before the start benches is about 185 minutes, 153 of them main's 93 runs (9180 s in a `signoff sim` of the same deck); the six start runs add about 150 minutes. On a machine with 2 cores the same work would need about 170 minutes of wall time, more than the 120 minutes that CI may take, so a 2-core machine cannot run this CI in time today.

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
