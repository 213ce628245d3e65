# enable bench: no operating point of the disabled chip at slow_cold

## Symptom

The enable bench solved the operating point of the whole chip with en low and the supply at 1.14 V, and at slow_cold that failed: dynamic gmin stepping, true gmin stepping, source stepping and the transient op all failed in 5569 iterations, and the bench gave no figure.

## Cause

With en low, the core's mirror sources are cut off, the amplifier is powered down and vg, va, vb, vcas and the cascode nodes are held only by leakage. Newton has almost nothing to pull those nodes to their solution, and at -20 C the leakages are smallest. The disabled state has no hints of its own, and the running-state hints of the other benches do not fit it.

## Fix

The enable bench now brings the supply up over 10 us with en held low, from an operating point at 0 V (which is trivial), and raises en at 20 us. Before en rises it checks that the chip is disabled: ok low, fast high and vref under 50 mV. The settle figure still counts from the enable edge on a steady supply. The ramp costs about 10,000 more Newton iterations (about 40 s of CPU).

## Result

The slow_cold run now reaches the enable edge and counts through the sequencer; its figures are in the README.
