# Operating-point hints: one wrong node name dropped a whole line

## Symptom

Three of the 90 main runs gave no figure: mismatch samples 10 and 12 at slow_cold and sample 9 at fast_hot. Each failed its operating point (gmin and source stepping, then the transient op). The core bench, a plain `op` of the same chip, failed in the same samples, so it served as a 20 s reproduction (`signoff sim signoff/grove.toml core --corner slow_cold,fast_hot --samples 12 -j 2`: slow_cold sample 10, fast_hot samples 1 and 9).

## Cause

Every log of the static benches and of main starts with

```
Warning : Nodeset on non-existent node - xgrove.xstartup.okb, ignored
```

`okb` became a port of grove_startup when the buffer started to take it as its enable, so inside the top level the node is `xgrove.okb`. ngspice drops the whole `.nodeset` line when one of its nodes does not exist, not only that node, and that line of `tb/inc/nodeset.inc` also held the hints on iamp, the cascode bias node nb, ok, the comparator node, the replica collector and sense. Every operating point since then started without them, and most samples still converged.

## Fix

The hint names `xgrove.okb`. The warning is gone from the logs.

## Result

Hand runs of the decks that signoff generates, schematic netlists:

| Run | Before | After |
|---|---|---|
| core, slow_cold sample 10 | no operating point | converges, core_ua 9.323, dvbe_mv 46.36 |
| main, slow_cold sample 10 | no operating point | vref 0.602447 V, ripple 0.84 uV |
| main, slow_cold sample 12 | no operating point | vref 0.602611 V, ripple 1.30 uV |
| main, fast_hot sample 9 | no operating point | vref 0.597905 V, ripple 2.23 uV |

Core fast_hot samples 1 and 9 still fail their operating point with the SPICE3 gmin and source stepping that the static benches select. With the dynamic gmin stepping of ngspice's default, sample 1 converges to a state that the state check rejects (fast high), because the stepping loses the sequencer's hinted state. A temperature sweep from 27 C to 85 C before the `op`, as the cold corners use, did not help either. This is still open. It gates no row, because the sign-off runs the core bench's samples at tt only, where all 30 converge.
