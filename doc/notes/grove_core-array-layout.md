# grove_core: bipolar and resistor arrays

The first part of the grove_core layout holds the two diode arrays and the rppd resistors of the core. It is drawn by `layout/grove_core.tcl`, one Magic script that places kit cells and wires them with plain boxes. The npn13G2 units are the kit's own cell, read from `sg13g2_pr.gds` after `gds readonly true`, and the rppd units are the kit's KLayout PCell with `b=0`, made one variant per KLayout session by `layout/pcells.py`. Magic's own npn and resistor generators are not used, because the kit's DRC deck refuses their GDS (Magic writes rppd without EXTBlock, and its npn cells fail too).

| Target | What it does | Time |
|---|---|---|
| `make layout` | four rppd variants, then Magic writes `build/layout/grove_core.gds` | about 9 s |
| `make layout-png` | `doc/layout/grove_core_arrays.png` from the GDS | under 1 s |

![grove_core arrays](../layout/grove_core_arrays.png)

The picture was made by `make layout-png` from `layout/grove_core.tcl`. The bipolar array is at the top, the rppd row below it and the R3 tap group at the right end of the row.

## Bipolar array

Q1 (24 units on va) and Q2 (192 units on nq) share one array of 12 rows by 18 columns, cut into 24 blocks of 3 x 3 with Q1 at the centre of each block. Both centroids therefore sit at the centre of the array, and every Q1 unit has eight Q2 neighbours. A ring of 64 dummies surrounds the active units, so that every active unit sees the same surroundings. The map below is printed by the script, top row first (1 is Q1, 2 is Q2, x is a dummy):

```
xxxxxxxxxxxxxxxxxxxx
x222222222222222222x
x212212212212212212x
x222222222222222222x
x222222222222222222x
x212212212212212212x
x222222222222222222x
x222222222222222222x
x212212212212212212x
x222222222222222222x
x222222222222222222x
x212212212212212212x
x222222222222222222x
xxxxxxxxxxxxxxxxxxxx
```

The unit pitch is 6.7 um by 7.11 um, where the pSD rings of neighbouring units just touch. The array with its substrate ring is about 138 x 104 um.

Each active unit is diode-connected in Metal1 by two bars that join its base and collector strips beside the emitter. A via1 and via2 stack on the collector strip takes it to a Metal3 track running up the column: every active column has an nq track, which runs down to an nq bus under the array, and the six columns that hold Q1 also have a va track, which runs up to a va bus over the array. The emitters (Metal2 in the kit cell) are joined by one Metal2 rail per row, and the rails end on two vertical Metal2 vss spines over the sides of a ptap ring around the array. The dummies have base, emitter and collector shorted in Metal1 onto the emitter rail, so they sit at vss and LVS drops them.

## Resistor array

All resistors are rppd with w = 0.5 um, folded into equal units in series. Each resistor has its own unit length, which divides its schematic length exactly on the 5 nm grid and gives an even count, so that both ends of every chain come out on the top side of the row.

| Resistor | Schematic length | Units | Letter in the map |
|---|---|---|---|
| R2a | 2010 um | 60 x 33.5 um | A |
| R2b | 2010 um | 60 x 33.5 um | B |
| R3_0 | 1123 um | 40 x 28.075 um | C |
| R1 | 230 um | 8 x 28.75 um | D |
| R3_1 to R3_15 | 4.6 um each | 15 x 4.6 um | T |

The 168 long units stand in one row at a pitch of 1.25 um, tops aligned, with a 33.5 um dummy at each end. The order is made by filling the left half of the row one unit at a time with the resistor furthest behind its share, and then mirroring that half. Every resistor then has its centroid at the centre of the row, and a linear gradient along the row cancels in every ratio. The 15 tap units follow after three empty pitches, between two 4.6 um dummies:

```
xABCABCABDABCABCABABCABCABABCDABCABABCABCABABCABCABDABCABCABABCABCABABCDABCABABCABCAB
BACBACBABACBADCBABACBACBABACBACBADBACBACBABACBACBABACBADCBABACBACBABACBACBADBACBACBAx
...xTTTTTTTTTTTTTTTx
```

The pitch is set by two rules that pull against each other. The PCell's EXTBlock is 0.9 um wide and must keep 0.31 um apart (EXTB.b) unless it merges with its neighbour's, which it does at a pitch of 0.86 um. At that pitch, though, a unit's SalBlock comes within 0.16 um of the head poly of a shorter neighbour, and Sal.d asks for 0.20 um. At 1.25 um both rules are met.

Within a chain the units are joined alternately below and above the row, units 0 and 1 below, 1 and 2 above, and so on. Each resistor has its own Metal2 level on each side of the row (four levels at 0.6 um pitch), and Metal1 stubs with a via1 connect each head to its level. The chain ends are taken off at the two ends of the row:

| Resistor | Left end | Right end |
|---|---|---|
| R2a | vss | va |
| R2b | vss | vb |
| R3_0 | vss | t0 |
| R1 | nq | vb |

At the left, a Metal3 strap collects the three vss ends and reaches the left vss spine of the bipolar array through Metal2, and a second strap takes R1 up into the nq bus. At the right, the va strap joins the va bus over the array through a Metal3 drop beside it, and the vb strap takes R2b and R1. In the tap group, t(k) joins units k and k+1 in Metal1, above the row for even k and below it for odd k, so t0 is the top of the first tap unit, where R3_0 arrives, and t15 is the bottom of the last one.

The long end dummies are shorted along their length in Metal1 and left floating. They could be tied to vss once the rest of the block is placed around them.

Folding adds one pair of head resistances per unit. An ngspice operating point with the kit's res_typ models at 27 C gives R2 1.0208 Mohm as one strip and 1.0291 Mohm as 60 units (+0.81 %), R1 116.9 against 117.9 kohm (+0.84 %) and R3_0 570.4 against 575.9 kohm (+0.96 %). The core current therefore falls by about 0.8 % once the benches simulate the extracted netlist, while the ratios that set vref move by about 0.1 %, a quarter of a trim step.

## Pins

| Pin | Layer | Place |
|---|---|---|
| va | Metal3 | right end of the va bus over the bipolar array |
| vb | Metal3 | top of the vb strap at the right end of the rppd row |
| vss | Metal2 | left vss spine, near its bottom |
| t0 to t15 | Metal1 | tap group at the right end of the rppd row |
| nq | Metal3 | left end of the nq bus, a label only because nq is internal to grove_core |

## Checks so far

These are trial runs by hand on the arrays alone, not the block's sign-off. The kit's `run_drc.py`, with its main rules and the extra rules of `sg13g2_maximal.drc`, density left out, on one thread, found 0 markers on `build/layout/grove_core.gds`.

LVS of this part alone was tried with signoff's own extraction and match, on a configuration kept in `build/` against a subcircuit holding only the Q1, Q2, R1, R2a, R2b and R3 lines of `build/xschem/grove_core.spice`, with ports vss, va, vb and t0 to t15. It reported 235 devices and 19 ports matching: 216 bipolar units and 19 resistors after the series units were merged, with the 64 bipolar and 4 resistor dummies dropped. The extraction found 24 units on va, 192 on nq and 64 with every terminal on vss.

The block's DRC and LVS are judged by signoff in `signoff/grove_core.toml`, which comes with the complete block.

## Not drawn yet

The mirror and cascode devices (MA, MB, MO, CA, CB, CO), the power-down switch, the bias devices and their rhigh resistors, and the MIM capacitors CG and CF come later, as do the ports vdd, en_n, vg, iamp, ibuf and sense. The free area right of the bipolar array (about 80 x 105 um) is left for the mirror, near the va, vb and t15 ends. The MIM capacitors are meant to sit over the rppd row, but the row is about 237 x 37 um and the two capacitors need about 20,000 um2, so part of them will have to go elsewhere. Until the block is complete there is no `signoff/grove_core.toml`, grove.toml gets no layout key, and the schematic keeps its wire loads.
