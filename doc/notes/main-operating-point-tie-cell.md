# main: operating point lost at the sequencer's tie cell

## Symptom

Once the sequencer hints kept only the nodes that sit at a rail (see "Operating point at slow_cold and fast_hot"), the main bench lost its operating point at tt. Gmin stepping diverged at a gmin of 1e-5, source stepping and the transient operating point followed, and every node ended as NaN. The nominal tt run stopped in its first transient, and mismatch samples 1 to 3 stopped in their second, so none of them printed a figure.

## Cause

The constant 1 on sync0_reg's D input is a `sg13g2_tiehi` cell (xtie_hi0 in build/grove_seq.spice, a name that the synthesis script fixes). Its inner node net1, the gate of the pull-up that drives the output, is held only by a diode-connected NMOS and by the gate leakage of that pull-up. It settles at 63 mV at tt, with a conductance of the order of the 1e-12 S of `rshunt`, so Newton has almost nothing to pull it back with. We put the dropped hints back in four groups on the nominal tt deck. Only the group holding this one node restored the operating point, and that hint alone is enough.

## Fix

tb/inc/seq_done.inc, which only main includes, sets `.nodeset v(xgrove.xseq.xtie_hi0.net1)=0`. With it, the nominal tt run and samples 1 to 5 reach both operating points by plain Newton, without gmin or source stepping (`signoff sim signoff/grove.toml main --corner tt --samples 5 -j 2`, schematic). The static benches converge without the hint, as reported in "Operating point at slow_cold and fast_hot".

The nodeset writer now keeps the nearest-rail hint of every sequencer node again (`tools/raw_nodeset.tcl ... hint`) and drops the inner nodes of the clock generator only, so this node is hinted twice with the same level. The hint in tb/inc/seq_done.inc stays, because it is the one that main needs and it does not depend on the typical run that writes build/state/seq_done.inc.
