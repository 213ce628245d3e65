# Operating point at slow_cold and fast_hot

The static benches (core, noise, psrr, stab_core, stab_buf) now reach a regulating operating point at all three corners. Two separate faults stood in the way, one at each corner. The fast_hot fault is found and fixed in the circuit. At slow_cold we found what throws Newton off, but not a circuit change that removes it, so those benches start from a temperature sweep there.

## fast_hot: npn13G2 self-heating

One npn13G2 unit, diode-connected at 0.5 V, fails every operating-point method at 70 C and above with the kit's default `selft=1`. Below 60 C it converges. The same holds for grove_core alone with vg held at its fast_hot value and a nodeset on every plain node: Newton never converges, and the log shows "The temperature limiting function received NaN" from a self-heating node. With `selft=0` on every unit, grove_core alone converges by plain Newton from scratch, and so does the whole chip from the benches' own nodesets.

Self-heating has nothing to do at these currents. A Q1 unit carries about 40 nA and a Q2 unit about 5 nA. A `dc` sweep of one diode-connected unit at 27 C, where both settings converge, gives these currents:

| Vbe | I, selft=1 | I, selft=0 | Difference |
|---|---|---|---|
| 0.55 V | 12.819 nA | 12.819 nA | 0.0005 % |
| 0.60 V | 84.760 nA | 84.757 nA | 0.004 % |
| 0.65 V | 560.27 nA | 560.15 nA | 0.02 % |

So every npn13G2 in grove_core (Q1, Q2) and grove_startup (QD, QC) now has `selft=0`, set on the instance in the schematic. The kit symbol's netlist format passes only `Nx`, so those four instances carry their own `format` line. At tt the change moves no printed figure in its last digit: pm_core is 78.696 deg with and without it, from the same stab_core deck.

## slow_cold: typical hints far from the cold solution

At slow_cold the plain operating point diverges from the benches' nodesets, and a NaN from a PSP device then spreads to every node. The kit's PSP and r3_cmc models have no step limiting, so Newton converges only from a good start. The fault is not specific to the corner models: with typical models, the whole chip fails at 10 C and below. A bisection of the whole chip at slow_cold showed:

- Holding any single node of grove_core or grove_ea at its solution does not help. Holding every grove_ea node at once does.
- In smaller decks, neither an ideal resistor for every rppd and rhigh nor collapsed bipolar arrays made grove_core alone converge, and neither a stiffer chopper nor shorter 60 um devices made the core and amplifier loop converge at slow_cold.
- With the benches' own nodeset nodes given their slow_cold values, plain Newton converges in one pass. Reverting them to the typical values one at a time shows that va, vb, vcas and pcas must be close to the corner. At -20 C va and vb sit at 0.644 V against a hint of 0.56 V, vcas at 0.20 V against 0.40 V and pcas at 0.43 V against 0.54 V. The last two are the I times R cascode biases of the core and the amplifier, which follow rhigh (design review F3).
- The hint on the clock generator's `ph1_s` (between two series PMOS that are both off) was {vdd}. Leakage puts that node at 1.15 V at tt and 0.10 V at slow_cold. With every analog hint at its slow_cold value, Newton converges without the `ph1_s` hint or with its true value, and diverges with {vdd}. The sequencer has 38 such nodes too.

No one set of typical hints works at all corners. We scanned va and vb from 0.46 to 0.66 V with no hint on vcas and pcas, and from 0.56 to 0.64 V with vcas at 0.3 or 0.4 V and pcas at vdd-0.6 or vdd-0.7 V. No point of either scan converged at tt, slow_cold and fast_hot together. The root cause therefore stays open.

## What the benches do now

- `tools/raw_nodeset.tcl` no longer hints a clock-generator node that sits more than 20 mV inside both rails in its typical run. Such a node is driven by nothing, and leakage sets its voltage. This drops `ph1_s` and leaves the gate outputs. The sequencer's 38 nodes of the same kind keep their nearest-rail hints: without them main's transient operating point at tt fails (gmin and source stepping, then the transient op, from the deck of `signoff sim signoff/grove.toml main --corner tt`), and with them it converges at all three corners.
- The analog hints in `tb/inc/nodeset.inc` are parameters (`start_va` and so on) with the same typical values as before.
- `tb/inc/corner_start.inc` runs before the `op` of core, noise, psrr, stab_core and stab_buf. Below 27 C it sweeps `dc temp` from 27 C to the bench temperature, sets each `start_` parameter to the sweep's last point with `alterparam`, and rebuilds the circuit with `reset`. The bench's own `op` then converges by plain Newton, without gmin stepping, source stepping or a transient fallback. At 27 C and above the include does nothing.

The state check after the `op` is unchanged, so a wrong state still stops the bench.

More hints are not better. With a hint on every plain analog node (64 in all) and the sweep run at fast_hot as well, the fast_hot `op` failed after a sweep whose last point was the solution, while the 30 typical hints converge there directly. The start is kept to the 30 hints and to the cold corners.

## Results

Figures are from the schematic, with the corner runs of `signoff sim signoff/grove.toml BENCH --corner CORNER --samples 0 -j 1`, one at a time. None of these runs needed gmin stepping, source stepping or a transient operating point.

| Bench | Figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| core | tap 8 (t8) | 0.59936 V | 0.60378 V | 0.59002 V |
| core | supply current | 7.845 uA | 6.913 uA | 9.191 uA |
| noise | 10 Hz to 10 kHz | 29.545 uV | 27.044 uV | 35.455 uV |
| psrr | at 1 kHz | 60.93 dB | 65.93 dB | 51.61 dB |
| stab_core | phase margin, crossover | 78.70 deg, 39.9 kHz | 75.78 deg, 48.0 kHz | 82.03 deg, 30.9 kHz |
| stab_buf | phase margin, crossover | 65.55 deg, 241 kHz | 67.03 deg, 240 kHz | 64.28 deg, 237 kHz |

Every run passed its state check (vref inside 0.55 to 0.65 V, ok high, fast under 5 uV). CPU time for each run is 4 to 8 s at tt and fast_hot, and 22 to 27 s at slow_cold, of which about 17 s is the sweep. The tt figures equal those of the same decks on the schematics before the change (pm_core 78.696 deg both ways). The 78.8 deg once listed in signoff/pending came from an earlier grove_core.

## Mismatch samples

On the revised core and amplifier (grove_core-cascode-bias.md, tc-fast-hot.md), `signoff sim signoff/grove.toml core --corner tt,slow_cold,fast_hot --samples 30 -j 2` gave a figure in 83 of 90 runs. All 30 samples at tt converge (dvbe sigma 0.585 mV, the row's figure, which signoff judges at tt). At slow_cold samples 12 and one other fail the operating point after the corner start and end in a failed transient operating point. At fast_hot five samples (1, 9, 20, 24 and 28) converge to a state with fast high, which the state check refuses: the sequencer's done state rests on nodesets alone in a static bench, and with mismatch at ff and 85 C Newton lands in the other state of its latches. The dvbe sigma over the samples that gave a figure is 0.50 mV at slow_cold and 0.75 mV at fast_hot, where the spread of Vbe grows with absolute temperature.

## Not run

- main includes `corner_start.inc` too and reaches all three corners (`signoff sim signoff/grove.toml main --corner tt,slow_cold,fast_hot --samples 0`: vref 0.59954, 0.60291 and 0.59242 V). tc starts at 27 C at every corner and needs no corner start. startup, enable and startup_dc were not run with these changes.
- The `dc temp` sweep doubles as the corner start only while the 27 C point of each corner converges from the typical hints. It does at the three corners of the lock. A crossing such as fast and cold has not been tried.
