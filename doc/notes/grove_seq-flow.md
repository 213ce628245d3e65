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
