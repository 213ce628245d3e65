* Clock-edge breakpoints for the 200 kHz benches with the sequencer held done
* A long step across a fast edge can drive the solution to NaN, and ngspice
* then stops with a timestep too small (doc/notes/transient-cpu-time.md). With
* the sequencer done, two parts of each edge do it: the clock buffers and
* flip-flops while the clock input crosses their thresholds (0.5 to 2 ns after
* the edge starts), and the far phase edge that the dead-time inverters fire
* (about 19 ns after the edge at tt, 16 to 23 ns at the corners). We place a
* breakpoint every 0.5 ns from 0.5 to 2.5 ns and every 1 ns from 12 to 31 ns.
* Each interval costs three to five steps, because ngspice restarts after a
* breakpoint at a tenth of the shorter neighbouring interval. main narrows the
* far-edge part, while its run is stopped at 16.25 us, to a comb around the
* edge it has measured. A startup run with breakpoints like these stopped at an
* edge while the sequencer counted, so the benches where it counts use
* clock_breakpoints.inc.
* The source loads nothing.
vtick tick 0 pwl(0n 0 0.5n 0.001 1n 0 1.5n 0.001 2n 0 2.5n 0.001
+ 12n 0 13n 0.001 14n 0 15n 0.001 16n 0 17n 0.001
+ 18n 0 19n 0.001 20n 0 21n 0.001 22n 0 23n 0.001 24n 0 25n 0.001
+ 26n 0 27n 0.001 28n 0 29n 0.001 30n 0 31n 0.001 2500n 0) r=0
rtick tick 0 1k
