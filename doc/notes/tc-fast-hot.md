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
