# tc: box temperature coefficient at fast_hot

## Symptom

tb/tc.sp trims the output to the code nearest 0.600 V at 27 C and then sweeps the temperature from -20 C to 85 C. The box figure is 84.9 ppm/C at fast_hot, against a bar of 50 ppm/C.

| Corner | Trim code | vref at 27 C | Box | End-point slope |
|---|---|---|---|---|
| tt | 8 | 0.5994 V | 31.7 ppm/C | -31.7 ppm/C |
| slow_cold | 6 | 0.5991 V | 5.4 ppm/C | +3.8 ppm/C |
| fast_hot | 10 | 0.5996 V | 84.9 ppm/C | -84.9 ppm/C |

At tt and fast_hot the output falls almost linearly with temperature, so the box is the first-order slope and curvature plays no part. The slope moves with process, and a one-point trim of the output level cannot correct it.

## Cause

The PTAT voltage across R1 has the same slope at all three corners (192.6 to 193.0 uV/C), so the change is on the CTAT side. A scratch run with ff MOS models and typical bipolars (1.32 V, bcs resistors) gives -63.8 ppm/C. About two thirds of the step from tt to fast_hot therefore comes from the MOS devices and one third from the bcs bipolars. The MOS share is what grove_core-gate-leakage.md predicts for the gate current of the mirror devices into vg at ff, roughly 30 ppm/C of box. The bipolar share is a shift of Vbe, which changes the balance of the two current terms in the core.

## Fix

The MOS share goes with the gate current on vg, and the fixes listed in grove_core-gate-leakage.md apply (more amplifier gm, less gate area on vg, or a buffer between the amplifier and the mirror gates). Even without it, the spread from slow_cold to fast_hot (about 90 ppm/C of slope) is more than a level trim can hold within 50 ppm/C at every corner, so the core would also need to be centred between the corners (a slightly larger R2 moves every corner towards PTAT), or a second trim would have to set the slope.

## After the start-up revision

The revised grove_startup removed the thin-oxide gates and the thin-oxide pull-down that the first start-up had on vg (grove_startup-revision.md). Their leakage pulled vg towards vss and grew with temperature, so it cancelled part of the mirror devices' gate current, which pulls vg towards the supply. Without it, signoff sim tc gives:

| Corner | Trim code | vref at 27 C | Box | End-point slope |
|---|---|---|---|---|
| tt | 8 | 0.5994 V | 38.6 ppm/C | -38.6 ppm/C |
| slow_cold | 6 | 0.5991 V | 5.3 ppm/C | +2.0 ppm/C |
| fast_hot | 10 | 0.5995 V | 109.3 ppm/C | -109.3 ppm/C |

This agrees with the cause above: the larger the net gate current into vg, the steeper the fall at ff and 85 C. The fixes named there stand, and a leakage on vg that tracks the gate current is not one of them, because it would depend on the start-up's devices matching the mirror's gate leakage over process.

## The gate current is the cause

A scratch copy of the tc deck turned off the gate current (PSP `swigate=0`, set by `altermod`) of the seven PMOS whose gates sit on vg or on its filtered copy vgf (MA, MB, MO, MIA, MIB, MIC, MSE), with the circuit otherwise as in the table above:

| Corner | Box, gate current on | Box, gate current off | Slope, gate current off |
|---|---|---|---|
| tt | 38.6 ppm/C | 7.0 ppm/C | -3.9 ppm/C |
| fast_hot | 109.3 ppm/C | 17.5 ppm/C | -17.2 ppm/C |

So the gate current makes up almost the whole fast_hot figure, and without it the process spread of the slope (+2.0 ppm/C at slow_cold to -17.2 ppm/C at fast_hot) is small. The bipolar share estimated in the Cause section above does not show up in this run. At the operating point the gate current into vg and vgf was 7.9 nA at tt, 3.1 nA at slow_cold and 21.4 nA at fast_hot, three quarters of it from the three mirror devices. The core bench shows it as the amplifier's input error: vb minus va was -1.56 mV at fast_hot, and turning off MA's 5.46 nA alone moved it by 0.40 mV, which is 74 uV per nA and an input gm of about 13.5 uS.

## Fix

The error is the gate current divided by the input pair's gm, so both were attacked. Changes in grove_core and grove_ea:

- The amplifier tail is doubled (MNT eight times MNB instead of four), 2.41 uA at tt, and the current sources follow. The input devices stay in weak inversion, and gm rises from about 15 to 31.5 uS each at tt.
- The bias copies on vgf (MIA, MIB, MIC) keep their W/L on 40 um2 instead of 250 um2. Their currents rise by about 15 %, because the threshold at L 20 um is a little lower than at 50 um. MSE keeps its size, because its current sets the start-up threshold. The gate current into vg at fast_hot falls to about 18.3 nA.
- With twice the gm the core loop crossed over at 85 kHz at slow_cold, so the MIM at vg grows from 15 to 51 pF (CG to CG4).
- R1 shrinks from 230 to 227.3 um. This steepens the PTAT term by about 20 ppm/C at every corner and puts slow_cold and fast_hot at about equal and opposite slopes. R3 shrinks by 0.7 % (R3_0 1115 um, taps 4.567 um), so that code 8 stays at 0.600 V.

The cascode biases of the core and the amplifier were revised at the same time (grove_core-cascode-bias.md, grove_ea-cascode-bias.md). Before R1 was changed, the revised circuit gave +14 ppm/C of slope at slow_cold against +2 ppm/C before. Its cascodes no longer sit in triode there, which is the likely reason.

## Result

Figures from the schematic, each from `signoff sim signoff/grove.toml BENCH --corner tt,slow_cold,fast_hot --samples 0 -j 2`:

| Bench | Figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| tc | box (limit 50, stretch 30) | 7.8 ppm/C | 33.8 ppm/C | 31.7 ppm/C |
| tc | end-point slope | +5.8 ppm/C | +33.8 ppm/C | -31.7 ppm/C |
| tc | trim code, vref at 27 C | 8, 0.5995 V | 7, 0.6007 V | 9, 0.5990 V |
| core | vb minus va | -0.34 mV | -0.25 mV | -0.77 mV |
| core | supply current | 10.11 uA | 8.88 uA | 11.89 uA |
| noise | 10 Hz to 10 kHz | 27.3 uV | 25.7 uV | 31.6 uV |
| psrr | at 1 kHz | 59.4 dB | 58.8 dB | 62.4 dB |
| stab_core | phase margin, crossover | 74.3 deg, 39.7 kHz | 72.0 deg, 45.0 kHz | 76.8 deg, 34.2 kHz |
| stab_buf | phase margin, crossover | 65.9 deg, 268 kHz | 67.5 deg, 262 kHz | 64.5 deg, 271 kHz |
| trim | code 0, code 15, steps | -3.36 %, +2.94 %, 0.419 to 0.420 % | -3.35 %, +2.93 %, 0.419 % | -3.36 %, +2.94 %, 0.420 to 0.422 % |

tc now meets its row at every corner with at least 16 ppm/C to spare, but not the 30 ppm/C stretch at slow_cold and fast_hot. Before the R1 change the fast_hot slope was -52 ppm/C, of which we estimate about 35 ppm/C from the gate current (18.3 nA against an input gm of 29 uS) and the rest from process. A further step would be a larger tail again, which the 12 uA supply row leaves little room for, or less gate area on vg, which the mirror's flicker budget does not allow.

## Effect on the start

The start-up's kick (about 1 uA) now has to move 51 pF of MIM at vg instead of 15 pF. In tb/blocks/startup_ramp.sp (10 us ramp, clock held, 300 us, run by hand on the schematic) ok rises once, at 55.1 us at tt and 81.3 us at slow_cold, against 37.2 and 51.4 us before. The core then regulates (vb minus va -0.34 and -0.24 mV at 300 us), and the buffer's known excursion after ok (grove_buf-start.md) reaches 0.96 V at tt and 0.92 V at slow_cold. The clocked startup and enable benches, which hold the settle rows, have not been run on the revised circuit.

The rppd unit lengths that the layout flow uses for R1 and R3 still give the old values and must follow the schematic before the core is drawn.
