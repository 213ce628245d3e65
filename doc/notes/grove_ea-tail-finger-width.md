# grove_ea: tail finger width in the layout

## Symptom

The first layout passed DRC and LVS, but the amplifier bench (`tb/blocks/ea.sp`) on the extracted block stopped at its state check at every corner. At tt the operating point came out of dynamic gmin stepping with out at 0.347 V against a target of 0.6 V, the tail node at 0.10 V and 253 mV between the inputs. In that state a2 had collapsed onto the tail, M2 was in triode, M1 still carried all of MP1's current, and no current flowed in MC1, ML1C or ML1, so out was held only by leakage. The same bench on the schematic converged directly, with an offset of 0.1 mV. More node hints and other stepping settings (spice3 gmin stepping, source stepping, rshunt) did not help, and removing the extracted capacitances or junction areas changed nothing.

## Cause

The tail MNT is w=16u with ng=8 in the schematic, eight 2 um fingers like the bias diode MNB. The first layout drew it with two 8 um fingers. The kit's netgen setup deletes ng before comparing, so LVS matched, but the model sees the finger width. At the same gate voltage and total width the wide fingers carry much more: with the gate at 0.2416 V and 0.34 V across it, w=16u in two fingers gives 4.03 uA, while the schematic's tail carries 2.54 uA. The tail then asked for more than MP1 and MP2 deliver together (3.3 uA), the folding branches had nothing left, and the amplifier had no operating point with out in range.

## Fix

MNT is drawn as the schematic has it, w=16u with eight 2 um fingers (PCell variant `nmos_l4_w16`, ng=8). The bench then converges at all three corners with the tail node at 0.28 to 0.41 V and an offset under 0.25 mV, and the state check would have refused the collapsed state in any case.

Every layout variant now takes its finger width from the schematic, except where the layout splits a device into matched units. Those units change the current slightly (MP1 and MP2 in 5 um fingers carry 2.8 % more, ML1 and ML2 in 1 um fingers 3.3 % less), which is why the schematic should carry ng=2 on these four devices (grove_ea-layout.md).
