# Start-up released before the cascoded branches conducted

## Symptom

The enable bench printed an amplifier tail current of 0.022 uA when ok rose, against about 2.4 uA once running (0.9 % of it), and ok rose only 1.17 us after enable. After a supply ramp the same figure was 79 % of its running value.

## Cause

A run of the enable deck to 40 us at tt with the bias nodes saved (schematic, by hand) showed what the tail's measure read:

| Time | vg | vgf | iamp | vcas | va | vb | tail node | tail current |
|---|---|---|---|---|---|---|---|---|
| 19 us, disabled | 0.375 V | 0.375 V | 0 | 0.33 V | 0 | 0 | 0 | 0 |
| 20.2 us | 0.476 V | 0.476 V | 0.24 V | 0.92 V | -0.20 V | -0.20 V | 0 | 0.13 uA |
| 21.2 us, ok rises | 0.497 V | 0.497 V | 0.27 V | 0.83 V | 0.03 V | -0.06 V | 0 | 0.03 uA |
| 23 us | 0.471 V | 0.471 V | 0.28 V | 0.37 V | 0.60 V | 0.74 V | 0.37 V | 5.1 uA |

The amplifier's bias had arrived: iamp sat at its running level within 0.2 us, because the bypass MBY holds vgf on vg while fast is high. What was missing was the input common mode. While the chip is disabled, leakage lets vg fall to about 0.38 V, so on enable the mirrors turn on hard at once. The cascode gate vcas, though, is pulled up to about 0.9 V by the coupling of MCB when the power-down switch closes, and then needs about 3 us to come down to its running 0.3 to 0.4 V, so the cascoded branches, and with them va and vb, carried nothing in that time. The start-up's sense current came from MSE, an uncascoded copy of the branch current, which conducted at once. So the replica reported a running core, ok rose, and the amplifier's input pair, with its gates near 0 V, had nothing to conduct.

After a supply ramp, vg starts at the supply and the start-up's kick brings the branches up together, so the fault showed only after an enable.

## Fix

MSE gets its own cascode CSE (lv PMOS 5/10 um, gate vcas, well on its source), like CA, CB and CO. The sense current, and so ok, now follows the cascoded branches, and ok rises only once vcas has arrived and va and vb are up.

## Result

`signoff sim signoff/grove.toml startup enable`, schematic: ok now rises 45 us after enable at tt, and the tail current when it rises is 1.97 uA, 0.806 of its value at the end of the run (rows startup_tail and enable_tail, at least 0.5). At fast_hot the fractions are 0.810 and 0.799. The core bench's figures at the running point did not move (ok_fraction 0.99991 at tt, 0.99992 at slow_cold, 0.99983 at fast_hot).
