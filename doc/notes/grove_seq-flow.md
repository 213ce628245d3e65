# grove_seq: synthesis flow notes

## Liberty cells as black boxes

The first run of flow/grove_seq.tcl stopped at `check -assert` with
`Wire grove_seq.\fast is used but has no driver`, although the netlist had an
inverter driving fast. The mapped cells were unknown modules to Yosys, so it had
no port directions for them and took every cell pin as a load. The script now
reads the typical Liberty with `read_liberty -lib` before the design, which
declares every sg13g2 cell with its directions, and the check passes.

## Names kept for benches

`rename -wire -suffix _reg` on the flops names each one after its output, so the
SPICE netlist holds instances `Xdone_reg`, `Xsync0_reg`, `Xsync1_reg` and
`Xcount_0_reg` to `Xcount_6_reg` with outputs on nets `done`, `sync0`, `sync1`
and `count_0` to `count_6`.

## Setting the done state with .ic

The Q net alone does not hold a flop's state, because Q is the output of an
inverter. Every static-clock bench sets both latch loops of `sg13g2_dfrbpq_1`,
on done_reg and on both synchroniser flops (sync1 low would reset done again).
For instance `xseq` the lines are:

```
.ic v(xseq.done)={vdd} v(xseq.xdone_reg.net5)={vdd} v(xseq.xdone_reg.net1)=0
+ v(xseq.xdone_reg.net2)=0 v(xseq.xdone_reg.net4)={vdd} v(xseq.xdone_reg.net6)=0
```

and the same for `sync0`/`xsync0_reg` and `sync1`/`xsync1_reg`. Inside the cell,
net5 is the slave node (equal to Q), net1 and net2 its complements, net4 the
master output and net6 its complement.

## Place and route

`make flow` runs `flow/run_flow.sh`, which takes `rtl/grove_seq.sv` through the
stock ORFS flow (platform ihp-sg13g2, configuration in `flow/orfs`) from
synthesis to the final report, on one thread and from an empty `build/flow`
each time. The target depends on the RTL and the flow files, so a change to
either reruns the whole flow. None of its output is committed.

The bench `logic_flow` in `signoff/grove.toml` runs `make flow` and then
`flow/flow_figures.tcl`, which reads the routed database, its SDC and its SPEF
into OpenSTA with both Liberty corners and prints the worst setup and hold
slack over the two corners and the router's violations. Any missing file or
empty report stops it with an error, so the rows get no value rather than a
zero.

### Floorplan

The die is 96.0 by 98.28 um with a core of 60.48 by 60.48 um (16 rows). The
routed block holds 41 cells (10 flip-flops, 3 clock buffers, 4 port buffers
and 1 hold delay cell) at 22 % utilisation, and the rest of the core is fill. The core
is that large because of the stock power grid. It puts a ring on TopMetal1 and
TopMetal2 in the 17.5 um margin, and its TopMetal1 stripes (pitch 75.6 um,
offset 13.6 um) need a core about 54 um wide or more. A 44.6 um core stopped
the grid with PDN-0185. A smaller block would need a grid of our own.

The platform's routing tracks miss the cell grid, so `flow/orfs/make_tracks.tcl`
sets a pitch of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and the
global router gets a layer adjustment of 0.3. Fill cells are the plain
sg13g2_fill cells without decaps, and they are placed before detailed routing
so that the router sees them.

### Constraints and corners

| Item | Setting |
|---|---|
| Clock period | 100 ns on clk (the chip runs it at 5 us) |
| Uncertainty | 0.2 ns setup, 0.05 ns hold |
| Derate | 0.95 early and 1.05 late, cells and nets, in the SDC |
| en, ok | asynchronous, at most 50 ns to the reset pins, no hold check |
| fast, follow | 50 ns output budget, 10 fF load |
| Inputs | driven by sg13g2_buf_4 |
| Slow corner | sg13g2_stdcell_slow_1p08V_125C |
| Fast corner | sg13g2_stdcell_fast_1p32V_m40C |

The Liberty files are the PDK's own (`libs.ref/sg13g2_stdcell/lib`), which
are a newer release than the copies in the ORFS platform folder. The chip's
range (1.14 to 1.32 V, -20 to 85 C) lies inside the two corners. Both corners
share the one SPEF that the flow extracts with its own OpenRCX rules.

The Liberty fanout limit of 8 also binds the clock tree, so the tree is built
with clusters of 8 sinks and buffers 100 um apart. Repair in the clock tree
step is skipped, and the step's Tcl hook instead reads the SDC again with the
clock propagated, repairs setup and hold with a 0.1 ns hold margin and
legalises the placement. That repair adds one delay cell, between the two
synchroniser stages.

### Results

| Figure | Value | Where |
|---|---|---|
| setup_slack_ns | 48.858 | slow, clk to the output fast (50 ns budget) |
| hold_slack_ns | 0.125 | fast, done flip-flop D |
| route_violations | 0 | 0 router DRC markers, 0 antenna violations |
| Longest register path | 1.48 ns | slow, to count[6] (98.38 ns slack) |
| Hold slack at slow | 0.372 ns | |

The setup figure is set by the output budget, not by the logic. From an empty
build folder the bench takes 66 to 72 s of wall time and 71 to 78 s of CPU
time (53 to 59 s user, 17 to 19 s system), almost all of it in the flow. The figures do not move
between runs.
