# grove_ea layout

The amplifier is drawn by `layout/grove_ea.tcl`, one Magic script that places the kit's KLayout PCells and wires them with plain boxes. Every device size is one static PCell variant, made in its own KLayout session by `layout/pcells.py` from the `EA_PCELL_*` lines of the Makefile, and read into Magic after `gds readonly true` so that Magic writes the kit's own layers back. Ties, gate contacts, wires and wells are painted in the top cell.

| Target | What it does | Time |
|---|---|---|
| `make layout` | 14 MOS variants, then Magic writes `build/layout/grove_ea.gds` (with grove_core's) | under a minute from clean, most of it in KLayout |
| `make layout-png` | `doc/layout/grove_ea.png` from the GDS (with grove_core's picture) | under 1 s |

![grove_ea](../layout/grove_ea.png)

The block is about 103 x 130 um (13,330 um2).

## Rows and channels

The devices stand in 17 rows, bottom-aligned in each row. Every row has a Metal2 channel above and below it. The source and drain strips of a row go to the channel on one side, its gates to the channel on the other, and each terminal reaches its net's track by a straight Metal1 stub with a via1. Gate contacts sit 0.3 um beyond the end of the active area. Two neighbouring rows share the channel between them. The script orders each channel's tracks as the nets of the row below, then the shared nets, then the nets of the row above, so that stubs from the two rows only meet on a shared net. It then checks every pair of stubs in a channel and stops before writing the GDS if two of them come closer than Metal1 spacing (on one net too, because of the notch rule).

A net that uses more than one channel, and every port, gets a Metal3 column at the right of the rows, with a via2 on each of its tracks. The ports are labelled on the top end of their columns, in the top cell. The four phase lines come last in that row of columns, each between a vss and a vdd column, and within a channel the two phases of a chopper take the two ends of their group of tracks with the static lines between them. A supply track, where a channel has one, lies between the phase lines and the other row's signals. With this order no signal net couples more than 0.11 fF to any phase line.

| Row, bottom to top | Devices | Side of source and drain |
|---|---|---|
| tap_bottom | ptap strip | |
| mnn3, mnn2 | MNN3, MNN2 (ncas string) | up, down |
| tap_loads | ptap strip | |
| ml1_low, ml2_low, ml2_high, ml1_high | ML1 and ML2, two 1 um units each, stacked ML1 ML2 ML2 ML1 | alternating |
| tap_middle | ptap strip | |
| mnn | MNN | up |
| mirror | ML1C, MNT (eight 2 um fingers) | up |
| pair | MNB, MNP, MNQ, then dummy, M1, M2, M2, M1, dummy | down |
| switch_n | MEN, MDN, then the NMOS halves of the choppers | up |
| switch_p | MEP, MDP, then the PMOS halves of the choppers, in one well | down |
| sources | dummy, MP1, MP2, well tie, MP2, MP1, dummy, in one well | down |
| cascodes | MC1 and MC2, each in its own well tied to its source | down |
| bias | MPB, MPN, MPC, in one well | down |

The 60 um gates of the load and the ncas string lie along the rows, so these rows are about 61 um long. Three ptap strips between them keep every NMOS within 20 um of a substrate tie, as the latch-up rules ask, and the well rows have ties at both ends (and in the middle of the sources row).

## Matching

The input pair is four 10 um units (the schematic's two 10 um fingers of each device) in the order M1 M2 M2 M1, with a dummy of the same size at each end whose terminals are all on vss. The current sources are four 5 um units in the same order, with their well tie in the middle and dummies on vdd at the ends. The loads ML1 and ML2 are four 1 um units stacked ML1 ML2 ML2 ML1 between the rows of the ncas string, which are of the same 60 um length. Each of these groups has its centroids at one point. In the input pair and the current sources the drain and source strips of the right-hand units are swapped, so that each row is wired as its own mirror image. LVS drops the shorted dummies.

The tail MNT keeps the schematic's eight 2 um fingers, the same finger width as the bias diode MNB. With 8 um fingers the tail carried about 59 % more than the schematic and the amplifier had no valid operating point (grove_ea-tail-finger-width.md).

## Choppers

The input pair, both choppers, the current sources and the folding cascodes are each symmetric about one vertical axis at x = 40 um. The eight NMOS switches stand in one row at 2 um pitch in the order O2 O1, I1 I3 I2 I4, O3 O4, with about 5 um between the input chopper and each output pair, and the PMOS halves stand right above them in the same order, so that each transmission gate shares its drain and source tracks. The mirror image of this row about the axis swaps phase 1 and phase 2 (and with them g1 and g2, or f1 and f2), so the path that a signal takes in one phase is the mirror of its path in the other. For example, inn reaches g1 through I1 in phase 1 and g2 through I4 in phase 2, and I4 with its wiring is the mirror image of I1 with its wiring.

The nets that the choppers switch do not go to the column row at the right. They rise on local Metal3 columns beside the axis: g1 and g2 at 4 um either side, f1 and f2 at 7 um, and a1 and a2, which are their own mirror images, on two columns each (5 and 6 um either side). The phase lines reach 11.5 um to both sides of the axis in every channel, so the p1 and p2 tracks differ in length only by the 2 um between their columns. The extracted capacitances of the mirrored nets agree closely:

| Nets | Wiring capacitance |
|---|---|
| g1, g2 | 19.2 fF, 19.4 fF |
| f1, f2 | 34.5 fF, 33.4 fF |
| a1, a2 | 35.1 fF, 30.2 fF |

The phase lines themselves are loaded unequally (p1 30.4 fF against p2 22.1 fF, p1b 21.0 fF against p2b 29.9 fF), because p1 and p2b run next to a supply track and their partners do not.

## Checks

`signoff run -j 2 signoff/grove_ea.toml` judges DRC, LVS, extraction, the row below and one planted fault. DRC with the kit's deck finds no violation (density is not run on this cell).

The schematic holds three wire-load estimates (`cparasitic`) for the whole-chip benches, which the drawn block replaces with its real wiring. LVS therefore compares the layout with `build/layout/grove_ea.lvs.spice`, which `make layout` writes from the schematic netlist with those three lines taken out (the rule stops if it does not find exactly three). Against it every check passes: 39 devices and 11 ports match, with the dummies dropped and the units merged. Magic extracts 820 fF of wiring in all, 35.4 fF of it on out.

The planted fault `tests/faults/ea_input_swap.patch` crosses the inputs of the input chopper's phase-1 switches in the layout script, so that both phases pass inp to g1; LVS reports g1 and g2 wired differently and the fault counts as caught.

One run of that configuration after a fresh `make all layout`, on 2 cores, took 22 s of wall time and 39 s of CPU (2026-12-24).

The row ea_offset runs `tb/blocks/ea.sp` on the extracted block. The bench feeds inp through 150 kohm and inn through 50 kohm (about the source impedances of vb and va in the core), sinks 0.3 uA from ibias, loads out with 30 pF to vdd and holds p1 high. A DC servo through 1 GH sets out at vdd - 0.6 V, about where vg sits, and the test signal reaches inn through 1 kF, so the loop is open at 1 mHz. Before it prints, the bench checks that out is within 50 mV of its target, that the tail node is between 0.15 and 0.6 V (so MNT is saturated and carries its mirror ratio of ibias) and that the block draws 2 to 8 uA. It prints the input offset of the phase and the open-loop gain at 1 mHz.

| Corner | Offset, nominal | Offset, worst of 30 samples | Gain | Supply current | Tail node |
|---|---|---|---|---|---|
| tt | 0.14 mV | 1.60 mV | 83.2 dB | 4.48 uA | 0.342 V |
| slow_cold | 0.23 mV | 1.69 mV | 84.4 dB | 4.19 uA | 0.282 V |
| fast_hot | 0.08 mV | 1.53 mV | 81.5 dB | 4.77 uA | 0.412 V |

The row asks for 5 mV at most in every sample, the offset of one phase that the ripple budget assumes, and holds with 1.69 mV at worst. Note that the extracted netlist numbers its devices afresh whenever the layout changes, so each seed draws its mismatch onto other devices and the worst sample moves by a few tenths of a millivolt from one placement to the next. The bench runs with one ngspice thread, and the whole row (90 runs) takes about 40 s on two cores.

## Schematic changes for the drawn block

LVS would need one change, and the simulations of the schematic would follow the layout better with a second. Neither is made in the schematic yet.

| Change in xschem/grove_ea.sch | Reason |
|---|---|
| Delete WOUT, WG1 and WG2 (not done: the LVS reference leaves them out instead) | They are ideal wire-load estimates. signoff refuses ideal elements in a schematic that is compared with a layout, and the extracted netlist carries the real wiring |
| MP1 and MP2 to ng=2, ML1 and ML2 to ng=2 (same w and l) | The layout splits them into 5 um and 1 um fingers. LVS ignores ng, but the model does not: at the same total width the 5 um PMOS fingers carry 2.8 % more and the 1 um NMOS fingers 3.3 % less |

With the second change the schematic gives the extracted figures within 0.1 mV and 0.1 dB (idd 4.4834 uA both ways at tt), while the present schematic gives 4.39 uA and an offset of 0.10 mV. The schematic holds no rhigh resistor or MIM capacitor since the cascode bias revision, so the layout has none.
