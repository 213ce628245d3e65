# Whole-chip operating point

The core, amplifier and start-up converge in one Newton run when the benches give nodesets for the loop nodes. With the clock generator and the sequencer added, the direct run failed, then dynamic and true gmin stepping failed, and source stepping stopped with "The temperature limiting function received NaN" from the npn13G2 self-heating nodes. The transient fallback then failed too. Taking self-heating out did not help, and neither did more iterations, a larger gmin or KLU.

Two things were needed together. The first is `.option rshunt=1e12` (1 pA per volt from every node, far below the 0.3 nA that matters at vg). The second is a level for every node of the sequencer and of the clock generator, because their latches and gate stacks have no unique DC solution. `make` builds these nodesets (build/state/*.inc) from a short ngspice run of each block in its done state with the clock low, using tools/raw_nodeset.tcl. With both, the whole-chip operating point converges in about 3 s at tt.

The slow_cold and fast_hot corners need more than this, and corner-operating-point.md describes what the static benches do there.
