# grove_model: the real-number model and its bench

## The model

`model/grove_model.sv` is a real-number SystemVerilog model of the whole reference for Icarus (`iverilog -g2012`). It takes the supply and the temperature as reals, trim[3:0], en and clk, and gives vref as a real, together with ok, fast and follow. The sequencer inside it is rtl/grove_seq.sv itself, so the 96 cycles of filter bypass and the 64 cycles of follow come from the RTL and not from the model. The start-up is behavioural: ok rises a fixed delay after en rises and falls with en.

With ok high the output settles towards

```
vref = VrefMid * trim_ratio(trim) * (1 + Slope * (T - 27) + Curvature * (T - 27)^2) + SupplyGain * (supply - SupplyRef)
```

through a first-order lag whose time constant is TauFastNs while fast is high and TauSlowNs after. While ok is low the output is pulled to 0 V, as the buffer is held off by okb. While the clock runs, the 200 kHz component of the chopping ripple is added, locked to the last rising clock edge, and it stops two periods after the clock stops. The output is updated every 50 ns while the clock runs and every 1 us while it is held. Each update is an exact exponential step, so the step length does not change the settling.

An unknown trim code gives NaN, so an X on trim can never read as a level.

## Parameters

Every parameter is in `grove_model_params.svh`, which `tools/model_bench.tcl` writes at each corner. `make model-params` copies those of tt, slow_cold and fast_hot into `model/params/CORNER/`, where the logic bench and the long records find them.

| Parameter | Meaning | Source at the corner |
|---|---|---|
| VrefMid | output at code 8, 27 C | whole chip, operating point at 27 C, clock held low |
| Slope, Curvature | relative first and second temperature terms about 27 C | the parabola through the whole-chip sweep's points at -20, 27 and 85 C, code 8 |
| trim_ratio(code) | output of each code over that of code 8 | whole chip, all 16 codes at 27 C |
| SupplyRef, SupplyGain | the corner's supply, and dvref/dsupply | whole chip, a 60 mV supply step towards 1.23 V at 27 C |
| TauSlowNs, TauFastNs | Elmore time constant of the loaded filter, normal and bypassed | grove_filter alone with 584 um of rppd as its source (the tap string and selector), `.ac` |
| RippleAmplitude, RipplePhase | 200 kHz component of vref and its phase to the rising clock edge | whole chip, 20 us transient at 27 C with the clock running, least squares of mean, line and tone over 10 to 20 us |
| StartDelayNs | en to ok | not simulated by the bench, taken from model/start_delay.txt |

The temperature points come from `dc temp` sweeps out of 27 C in 1 C steps, as in tb/tc.sp, because an operating point from scratch does not converge at the cold corner.

## The model bench

The `model` bench of signoff/grove.toml runs `tclsh tools/model_bench.tcl` once per corner. The script builds two ngspice decks in the run folder from `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, the `grove` subcircuit of spice/grove.spice and the bodies `tb/model/fit.sp` and `tb/model/filter.sp`, runs them, and writes the include. It then runs `tb/model/model_tb.sv` on the model in Icarus and compares.

The fit uses three temperatures (-20, 27 and 85 C). The comparison runs the model at code 8 over -20 to 85 C in 5 C steps and takes the largest difference from the transistor sweep at the same 22 points, so 20 of the 22 points are not fit points. The transistor sweep is that of the fit run, which has a point every 1 C.

| Figure | Meaning | Row |
|---|---|---|
| error_mv | largest model minus transistors over the 22 points, code 8 | model (1.5 mV) |
| box_tc_ppm | box TC of the model over the 22 points, after the model's own trim to the code nearest 0.600 V at 27 C | model_box_tc (50 ppm/C) |
| vref27_v | model at 27 C, code 8 | model_vref27 (0.585 to 0.615 V) |
| transistor_box_tc_ppm | box TC of the transistor points at code 8, as a cross-check of tb/tc.sp | none |
| ripple_uv, release_us, supply_mv_per_v, model_trim_code | the model's own ripple, fast falling after en, supply term and trim code | none |
| ngspice_cpu_s | analysis time of the two ngspice runs, as ngspice reports it | none |

The script stops with an error and prints no figure when a simulation fails, a state check fails, or any reading is missing or not a number. `tests/tools/model_fit.test` holds its tests.

## Results

From `signoff sim signoff/grove.toml model --corner tt,slow_cold,fast_hot -j 2`, schematic netlists:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| error_mv | 0.0376 | 0.0387 | 0.0304 |
| box_tc_ppm (model) | 8.14 | 33.74 | 31.63 |
| transistor_box_tc_ppm | 7.86 | 33.74 | 31.63 |
| vref27_v | 0.59953 | 0.60317 | 0.59647 |
| model_trim_code | 8 | 7 | 9 |
| supply_mv_per_v | -1.35 | -1.98 | -0.42 |
| ripple_uv (model) | 0.0091 | 0.0082 | 0.0188 |
| release_us | 542.5 | 567.5 | 517.5 |
| ngspice_cpu_s | 128.1 | 160.2 | 136.8 |

The whole bench took 433 s of CPU for the three corners, nearly all of it in the fit deck's 16 operating points, 106 sweep points and 20 us transient. Icarus takes about 3 s a corner. The box figures and trim codes agree with the tc bench (7.8, 33.8 and 31.7 ppm/C, codes 8, 7 and 9).

## Limits of the model

- The ripple parameter is a few nV. The main bench at tt, run again on the same netlists, printed 0.0035 uV over 50 to 100 us of its second run, against 0.0091 uV here over 10 to 20 us after the clock starts (a trapezoidal run of our window gave 0.011 uV). Both are far below the 100 uV row, and the two windows see different parts of the settling, so the model's ripple is good to its order of magnitude only.
- The start-up delay is not simulated at the corner. Its values are the recorded ok times of the startup bench at tt and fast_hot and of tb/blocks/startup_ramp.sp at slow_cold.
- Every trim code shares the temperature curve of code 8, because the trim is a resistive tap. The trim sweep on transistors covers 27 C and the corner's own temperature only.
- The settling is first order. The buffer's excursion after ok (doc/notes/grove_buf-start.md) is not in the model.
- The ripple is taken at 27 C and used at every temperature.
