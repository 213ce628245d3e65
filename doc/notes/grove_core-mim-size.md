# grove_core: MIM capacitors over the kit's size limit

The schematic has four 100 x 100 um cap_cmim devices (CG, CG2, CG3 and CF). Drawn as one PCell each, every one of them failed the kit's DRC deck:

```
MIM.g: Max. MIM area per MIM device (µm²) = 5625.00
```

So a single MIM device can be at most 75 x 75 um. CG4 (100 x 40 um, 4000 um2) is legal as it is.

## Fix

Each 100 x 100 um capacitor is drawn as two 100 x 50 um PCells side by side, with the bottom plates joined in Metal5 and the top plates in TopMetal1. signoff's LVS merges parallel MIM devices by area, so the pair matches the schematic's single device, as a trial cell of two halves against one `w=100u l=100u` line showed before the block was drawn. The schematic stays as it is.

The halves add perimeter (600 um against 400 um for the pair), which the cap_cmim model counts, so the extracted capacitance is slightly above the schematic's. If the schematic is edited anyway, writing each of these capacitors as `w=100u l=50u m=2` would match the drawing device for device.
