# Benches printed figures from any state they reached

## Symptom

A failed operating point falls back on a transient one, and that can converge to a wrong state without an error. An earlier trial at fast_hot converged to a point 1 us into a start-up (va 0.193 V, 2.1 uA of supply current) whose vref of 0.5904 V would have met the vref row. No bench looked at the state before printing.

## Fix

Every sign-off bench now checks its state before it prints a figure, and otherwise prints the state it found and stops with an error, which voids the run:

| Bench | Checks |
|---|---|
| noise, psrr, stab_core, stab_buf, core, tc | after the op (tb/inc/state_check.inc): vref 0.55 to 0.65 V, supply current 4 to 16 uA, ok above half the supply, fast below 0.1 V |
| stab_core, stab_buf | loop gain above 20 dB at 10 Hz |
| trim | the same window at code 8, ok high at every code, fast below 0.1 V at every code |
| main | mean vref 0.55 to 0.65 V and supply current 4 to 16 uA over the last ten periods, ok high and fast and follow low throughout, every part of its transient complete, and the free tap within 50 uV over its last period before the filter is set (main-settled-start.md) |

ngspice leaves an empty vector behind a failed `meas` or `let`, and a comparison with it is false, so each check is written as the condition for success. All of them passed at tt with unchanged figures (signoff sim, schematic).
