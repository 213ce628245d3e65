# grove_startup: replica against a fixed threshold, limited kick

## Symptom

The first start-up had three faults. Its comparator node floated while the core was off, so ok rose during a supply ramp with the core dead, and at slow_cold the reference never started (startup-power-up-ok.md). A vg-gated NMOS in its hysteresis sink took more current than the replica copy at the running point (about 230 against 112 nA at tt), so ok could not rise until the unlimited pull-down had dragged vg far below its running level. The lv NMOS pull-down stack and the thin-oxide threshold device on vg let 3.1 nA into vg at fast_hot against 0.3 nA (grove_startup-vg-leakage.md).

## Design

The replica is kept as it was: one npn13G2 diode beside an rppd of four R2 lengths, fed from the core's sense copy (a quarter of a branch). A second npn13G2 copies the diode current, and a 1:1 PMOS mirror (MPD, MPC) brings it to the comparator node cmp.

The threshold no longer comes from vg. An always-on bias (MB, a 0.15/200 um PMOS with its gate on vss, into MBD, six 1/5 um NMOS units) gives 24 to 33 nA. Copies of whole units sink from cmp: MNS (two units) always, and MHS (one more unit) through the switch MHW while ok is low. MNS is the weak pull-down that holds cmp low with the core off, and MHS is the hysteresis, half again of MNS. Because the diode current rises steeply once the diode turns on, the release point in sense current hardly moves with the bias spread: it sits at 156 to 160 nA at all three corners.

okb, the inverted ok, is also a port. It disables the output buffer until the reference has started (grove_buf-start.md).

While ok is low and en is high, vg is pulled down through two thick-oxide NMOS switches (MSE on en, MSO on okb) over MPL, a copy of the same bias that limits the pull to about 1 uA. Nothing else touches vg, and no thin-oxide gate sits on it. I1 is skewed (1/0.5 um PMOS, 0.3/4 um NMOS), so a cmp lifted by the ramp reads as low.

| Device | Size (um) | Role |
|---|---|---|
| RR | rppd 0.5/8040 | replica resistor, four R2 lengths |
| QD, QC | npn13G2, one unit each | replica diode and its copy |
| MPD, MPC | lv PMOS 1/10 | 1:1 mirror into cmp |
| MB | lv PMOS 0.15/200 | always-on bias |
| MBD | lv NMOS 6 x 1/5 | bias diode |
| MNS | lv NMOS 2 x 1/5 | threshold with ok high, weak pull-down of cmp |
| MHS, MHW | lv NMOS 1/5, 0.3/0.5 | hysteresis while ok is low |
| I1P, I1N, I2P, I2N | lv, see schematic | skewed inverter, output inverter |
| MSE, MSO | hv NMOS 1/1 | pull-down switches on en and okb |
| MPL | lv NMOS 24/1 | pull-down limit |

## Figures

The thresholds come from a DC sweep of the sense current into the drawn cell alone, vg held at vdd - 0.6 V, up from zero for the rise and down from 400 nA for the fall. The running replica current is that of the core in startup_off (261, 240 and 285 nA). The weak pull-down is MNS with ok high and cmp at the supply.

| Corner | Running sense | Rise | Fall | Diode current at rise, fall, running | Weak pull-down | Kick |
|---|---|---|---|---|---|---|
| tt | 261 nA | 156 nA | 149 nA | 18.9, 13.6, 112 nA | 15 nA | 0.97 uA |
| slow_cold | 240 nA | 160 nA | 153 nA | 15.2, 10.2, 87 nA | 13 nA | 0.72 uA |
| fast_hot | 285 nA | 159 nA | 153 nA | 33.7, 28.6, 147 nA | 26 nA | 1.70 uA |

ok therefore rises at 65 to 67 % of the lowest corner's running current (240 nA) and falls at 62 to 64 %. At the running point the replica diode carries 5.1 (fast_hot) to 8.5 times the current at which ok would fall. The hysteresis is 15 to 33 % of the rising threshold in diode current, but only 6 to 7 nA of sense current, because the diode current is so steep there. The weak pull-down is 13 to 26 nA, more than the few nA the plan names, but still 5 to 7 times below the running replica copy.

`signoff sim signoff/grove.toml startup_off` gives vg_leak_na = 0.0012 (tt), 0.0011 (slow_cold) and 0.0031 (fast_hot), with ok_v at the supply at all three. The deck needed no change, because cmp, okb and col keep their names.

## Start from a supply ramp

tb/blocks/startup_ramp.sp runs the whole reference from a 10 us ramp with the clock held at 0 V, and now includes the ok edge guard (startup-timestep.md). ok stays low through the ramp once the supply passes about 0.5 V. Below that, at slow_cold, ok sits near half of a 0.2 to 0.45 V supply, like every other logic node, before the bias PMOS conducts. The kick then pulls vg down at about 1 uA.

The first version of this cell needed several kicks, because the cascode and amplifier biases followed vg through the 73 us bias low-pass and the core did not run when ok first rose (finding V1). With the bias bypass of grove_core-bias-bypass.md, one kick starts the core at every corner. Runs by hand to 80 us, revised cell, bias bypass and guard:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ok during the ramp, largest | 0.078 V | 0.25 V (supply 0.44 V) | 0.005 V |
| ok rises | 37.24 us | 51.44 us | 22.16 us |
| ok rising edges | 1 | 1 | 1 |
| vb minus va at 80 us | -0.48 mV | -0.18 mV | -1.48 mV |
| supply current at 80 us | 8.05 uA | 6.73 uA | 9.57 uA |

At tt the amplifier tail carries 0.95 uA when ok rises (1.14 uA running) and va and vb are within 2 mV of each other from 47.8 us. The tap then follows with a time constant of about 60 us, because the R3 string charges the filter's capacitors through their bypass, so the output settles some hundreds of microseconds after ok. The clocked start is the startup bench (tb/startup.sp), whose figures are in the README.

## Effect on the temperature coefficient

The tc bench at tt gives 38.6 ppm/C with this cell against 31.7 ppm/C with the first one (signoff sim tc at tt, and a scratch copy of the same deck with the first start-up put back, 31.66 ppm/C). The first cell had thin-oxide gates and a thin-oxide pull-down on vg, whose leakage grows with temperature and happened to offset part of the core's own slope. The new cell leaks about 1 pA into vg at tt (startup_off), so the tc figure is now the core's own: a slope of -38.6 ppm/C at code 8, still inside the 50 ppm/C row.

## Not run

No mismatch samples were run on the start-up, so the release margin over the 30 slow_cold samples (startup_dc) is open.
