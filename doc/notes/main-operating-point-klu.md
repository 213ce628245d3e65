# main: second operating point fails under KLU

## Symptom

With the revised core and amplifier, `signoff sim signoff/grove.toml main --corner tt --samples 0 -j 1` gave no figure. The first transient (four periods to find the chopped mean of the tap) ran, and gave a tap mean of 0.5995924 V. The bench then sets the filter's initial condition to that value and resets, and the operating point of the second transient failed: direct Newton did not converge in its 1000 iterations, gmin and source stepping failed, and the transient operating point stopped with a timestep too small.

## Cause

We reran only that operating point from a copy of the same deck, with the filter's initial condition set to several values:

| Filter start | Revised circuit, KLU | First circuit, KLU | Revised circuit, SPARSE | First circuit, SPARSE |
|---|---|---|---|---|
| 0.5985 V | converges | fails | | |
| 0.5990 V | converges | | | |
| 0.5995924 V | fails | fails | converges | converges |
| 0.6000 V | converges | | | |
| 0.6005 V | converges | | | |

Whether direct Newton converges depends on the initial condition in its fourth digit, in the first circuit as much as in the revised one, and with the SPARSE solver both converge at the failing value. The main bench is the only one with `option klu`. The first circuit passed main only because its own tap mean happened to land on a value that converges.

Better hints did not help: with the analog hints moved to the revised circuit's tt values and hints added on the amplifier's new internal nodes, the operating point failed at 0.6 V as well.

## Fix

The main bench should take its operating points without KLU (an `option sparse` in the control section before `reset` does not undo the deck's `.option klu`), or take the second operating point from the first transient's end state. The main bench is unchanged in this revision, so main has no figure from the revised circuit yet. From the static benches, the supply current at tt is 10.11 uA (core bench, clock held) and the output at code 8 and 27 C is 0.5995 V (tc bench, one phase held).

## With the sequencer hints back

These runs were made while the sequencer's stack nodes had no hints (corner-operating-point.md). With those hints back, the same bench converges on the revised circuit at tt: `signoff sim signoff/grove.toml main --corner tt --samples 0` gives vref 0.59965 V, idd 10.185 uA and ripple 1.19 uV from the schematic, with KLU as before. The dependence on the fourth digit of the filter start shows that this operating point has little margin, so the main runs over the mismatch samples remain the test of it.
