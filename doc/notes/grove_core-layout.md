# grove_core layout

The whole of grove_core is drawn by `layout/grove_core.tcl`, one Magic script that places kit cells and wires them with plain boxes. The npn13G2 units are the kit's own cell from `sg13g2_pr.gds`. Every other device (rppd, rhigh, the PMOS and NMOS, cap_cmim) is a variant of the kit's KLayout PCell, made one variant per KLayout session by `layout/pcells.py` from the `PCELL_*` lines of the Makefile. Magic reads all of them after `gds readonly true`, so they keep the kit's layers. Magic's own device generators are not used, because the kit's DRC deck refuses their GDS (rppd and rhigh without EXTBlock, and the npn cells).

| Target | What it does | Time |
|---|---|---|
| `make layout` | 16 PCell variants, each KLayout session with its own TMPDIR (layout-pcell-temporary-files.md), then Magic writes `build/layout/grove_core.gds` | 20 s from clean with `-j 2` (34 s of CPU) |
| `make layout-png` | `doc/layout/grove_core.png` from the GDS | a few seconds |

![grove_core](../layout/grove_core.png)

The block is 305 x 383 um (116,900 um2), and the capacitors take most of it. The bipolar array is at the top left with the rppd row under it. The mirror stands right of the array, with the bias rows over it, the cascodes and the sense cascode right of the mirror, and the NMOS, the bypass switch and RF further right. Eight MIM halves fill the lower part of the block, and CG4 lies over the left half of the rppd row.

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

All resistors are rppd with w = 0.5 um, folded into equal units in series. Each resistor has its own unit length, which divides its schematic length exactly on the 5 nm grid and gives an even count, so that both ends of every chain come out on the top side of the row. R1 (227.3 um) divides that way only into 2, 4, 10 or 20 units, so it has 10. A tap of 4.567 um is off the grid and is drawn 2 nm short, which is 0.04 % and well inside the LVS tolerance of 1 %.

| Resistor | Schematic length | Units | Letter in the map |
|---|---|---|---|
| R2a | 2010 um | 60 x 33.5 um | A |
| R2b | 2010 um | 60 x 33.5 um | B |
| R3_0 | 1115 um | 40 x 27.875 um | C |
| R1 | 227.3 um | 10 x 22.73 um | D |
| R3_1 to R3_15 | 4.567 um each | 15 x 4.565 um | T |

The 170 long units stand in one row at a pitch of 1.25 um, tops aligned, with a 33.5 um dummy at each end. The order is made by filling the left half of the row one unit at a time with the resistor furthest behind its share, and then mirroring that half. Every resistor then has its centroid at the centre of the row, and a linear gradient along the row cancels in every ratio. The 15 tap units follow after three empty pitches, between two tap-length dummies:

```
xABCABCABDABCABCABABCABCABDABCABCABABCABCABDABCABCABABCABCABDABCABCABABCABCABDABCABCAB
BACBACBADBACBACBABACBACBADBACBACBABACBACBADBACBACBABACBACBADBACBACBABACBACBADBACBACBAx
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

At the left, a Metal3 strap collects the three vss ends and reaches the left vss spine of the bipolar array through Metal2, and a second strap takes R1 up into the nq bus. At the right, the va strap joins the va bus over the array through a Metal3 drop beside it, and the vb strap takes R2b and R1, and the cascodes' outputs arrive there too (see below). In the tap group, t(k) joins units k and k+1 in Metal1, above the row for even k and below it for odd k, so t0 is the top of the first tap unit, where R3_0 arrives, and t15 is the bottom of the last one.

The long end dummies are shorted along their length in Metal1 and left floating.

Folding adds one pair of head resistances per unit. On the earlier unit lengths an ngspice operating point with the kit's res_typ models at 27 C gave R2 1.0208 Mohm as one strip and 1.0291 Mohm as 60 units (+0.81 %), R1 +0.84 % and R3_0 +0.96 %. The block bench below shows the same on the drawn block: the core current of the extracted netlist is 0.8 to 1.0 % under the schematic's at every corner, and t15 moves by 0.06 %.

## Mirror and cascodes

MA, MB and MO (20/50 um, ng=2 in the schematic) are six single fingers of 10/50 um, stacked in the order A B O O B A from the bottom, so all three have their centroid at the middle of the stack. LVS merges the two fingers of each device. The sources are on the left, under one vertical Metal1 bar (vdds), and the drains are on the right, where Metal2 stubs take each finger to its own Metal3 track (ca, cb, co). The gate ends are joined by a poly strip over each finger with one contact, and a Metal2 line up the middle of the stack (vg) joins the six contacts and MSE's.

The cascodes CA, CB and CO (20/10 um, ng=2) stand right of the tracks, each in its own n-well, because each has its bulk on its own source. An ntap strip under each device ties the well to the outer (source) columns, and the track reaches that strip in Metal2. The middle (drain) column goes to the right in Metal2: CA climbs to Metal4 and runs left to the va drop beside the bipolar array, CB drops on Metal3 into the vb strap at the end of the rppd row, and CO drops on Metal3 to the bottom of the last tap unit, which is t15. The three gates share one Metal3 line (vcas), which also takes MCB's drain, MNS's drain and CSE's gate.

## Bias rows, NMOS, RF and the bypass

Above the mirror, in the same well, are MCB (2.2/50 um), MSE (5/50 um), the row of MIA, MIB and MIC (2/20 um) and the power-down switch SW (10/0.5 um, ng=2). All have their sources on vdds except SW, whose outer columns are on vdd and whose middle column feeds vdds. MIB and MIC reach vdds through a Metal2 link under their row. The gates of MIA, MIB and MIC (vgf) are joined by a Metal2 line that continues east to a Metal3 riser.

MSE's drain (cse) feeds the sense cascode CSE (5/10 um), so that the start-up's copy waits for vcas like the branches do. CSE stands in line with the cascodes, above CO and below the east end of the vdd rail, in its own n-well tied to its source by an ntap strip under it. The cse run leaves MSE's drain in Metal2, drops on Metal3 at x = 201.2 um to cross the vg link, and comes back to Metal2 at CSE's well tie. The vcas line continues up from MCB's drain to CSE's gate contact, and CSE's drain is the sense pin.

The three NMOS (MND and MNS, 2/4 um, and MBY, 4/0.5 um) stand in a row over a ptap strip. MND's gate, its drain and MNS's gate are one Metal1 run (nb), which MIC's drain reaches on Metal3. The ptap strip gets vss over Metal4 from the right spine of the bipolar array, because a source fed only through the substrate counts as open in LVS.

RF (rhigh, 1800 um) is 40 units of 45 um in series at a pitch of 1.25 um, joined alternately at the top and bottom in Metal1, so both ends come out at the bottom: unit 0 is vg and unit 39 is vgf. The bypass MBY sits between RF and the NMOS row. Its wiring is local: two Metal2 runs to the vg riser (x = 236 um) and the vgf riser (x = 270 um), and its gate comes up as the fast pin. Moving or resizing MBY only touches `mby_x`, `nmos_y` and those two runs.

Every PMOS row has an nSD well tie within 20 um (LU.a), see grove_core-well-ties.md. The main well is tied to vdd by a strip down its west side, one along its bottom, one at its east end and one over each row.

## MIM capacitors

| Capacitor | Schematic | Drawn as | Place |
|---|---|---|---|
| CG4 | 100 x 40 um | one device | over the left half of the rppd row |
| CG, CG2 | 100 x 100 um each | two 100 x 50 um halves each | left column under the rppd row |
| CG3 | 100 x 100 um | two halves | top two of the right column |
| CF | 100 x 100 um | two halves | bottom two of the right column |

The kit's deck allows at most 5625 um2 of MIM per device (MIM.g), so the 100 x 100 um capacitors are drawn as halves in parallel, which LVS merges (grove_core-mim-size.md). The bottom plates (vdd) are joined in Metal5, and a Metal5 strap takes them to the well tie of the main well. The top plates are joined in TopMetal1. One TopMetal1 strap takes vg from CG3 up to a via stack on the lowest mirror gate contact, and another takes vgf from CF round the east side of the block to the vgf riser.

## Wiring by layer

| Layer | Use |
|---|---|
| Metal1 | device contacts, diode connections, rppd and rhigh heads, tap joins, vdds bar, well and substrate ties |
| Metal2 | emitter rails and vss spines, rppd levels, drain stubs, gate lines (vg, vgf), short east-west runs |
| Metal3 | bipolar column tracks and buses, rppd straps, mirror tracks ca cb co, vcas, vb, t15, nb, the cse drop and the vg and vgf risers |
| Metal4 | va from CA to the va drop, vss to the NMOS tie |
| Metal5 | MIM bottom plates (vdd) and their strap |
| TopMetal1 | MIM top plates, vg and vgf straps |

## Pins

| Pin | Layer | Place |
|---|---|---|
| vdd | Metal1 | west well tie of the main well |
| vss | Metal2 | left vss spine of the bipolar array, near its bottom |
| en_n | Metal2 | over the gate contact of SW, at the top of the block |
| vg | Metal2 | on the vg line over the mirror |
| va | Metal3 | right end of the va bus over the bipolar array |
| vb | Metal3 | top of the vb strap at the right end of the rppd row |
| iamp, ibuf | Metal3 | tops of the drain lines of MIA and MIB |
| sense | Metal2 | end of CSE's drain run |
| t0 to t15 | Metal1 | tap group at the right end of the rppd row |
| fast | Metal2 | over MBY's gate contact |
| nq | Metal3 | left end of the nq bus, a label only because nq is internal to grove_core |

## Sign-off

`signoff/grove_core.toml` (kind analog) lists grove_core with `build/layout/grove_core.gds` and, as its LVS reference, `build/layout/grove_core.lvs.spice`: the schematic netlist without its four wire loads (WVA, WVB, WVG and WT8, all cap_cpara), which signoff's LVS refuses as ideal elements and whose place the extracted wiring takes (grove_core-lvs-wire-loads.md). The run of 2026-12-24 after a fresh `make all layout` ends in SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation |
| lvs | match |
| pex | 2668 fF of wiring |
| spec | core_current met at tt, slow_cold and fast_hot |
| faults | core_q_swap caught by lvs |

A whole `signoff run signoff/grove_core.toml -j 2` takes about 24 s of wall time and 42 s of CPU.

The layout matches with 257 devices and 26 ports. That is 24 Q1 and 192 Q2 units, 19 rppd resistors after the series units merge, RF, and 16 MOS and 5 MIM after the parallel fingers and halves merge, with the 64 bipolar and 4 resistor dummies dropped. The fault is caught as 22 emitters on Q1 and 194 on Q2.

The row core_current is judged by `tb/blocks/core_op.sp` on the extracted netlist (grove_core-block-bench.md):

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 4.473 uA | 4.513 uA |
| slow_cold | 4.091 uA | 4.125 uA |
| fast_hot | 4.926 uA | 4.975 uA |
