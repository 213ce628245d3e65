# grove_core: LVS and the schematic's wire loads

The schematic of grove_core holds four cap_cpara elements that stand for wiring: WVA and WVB (20 fF each, va and vb to the amplifier), WVG (30 fF, the gate line across the mirror) and WT8 (20 fF, the top of the R3 string). signoff's LVS refuses ideal elements, so the drawn block fails against the netlist that xschem writes:

```
fail grove_core: the schematic holds ideal elements, which can't be drawn: XWVA, XWVB, XWVG, XWT8
```

The planted fault core_q_swap then fails as well, because LVS has no passing item for it to turn into a failure. signoff has no setting that leaves elements out of the match, and the sign-off configuration first kept the netlist as xschem writes it.

The drawing itself is not at fault. Against a copy of the netlist without the four lines the layout matches (257 devices and 26 ports), and the fault is caught there:

```
XQ1[23] is npn13g2 emitters=24 in the schematic and emitters=22 in the layout
```

## Fix

The wire loads stay in the schematic, where the whole-chip benches need them until those benches run on the extracted block. LVS compares the layout with `build/layout/grove_core.lvs.spice` instead, which `make layout` writes from the schematic netlist with the four `cparasitic` lines taken out; the rule stops if it does not find exactly four. With it `signoff run -j 2 signoff/grove_core.toml` ends in SIGNOFF PASS (DRC, LVS, extraction, the core_current row and the core_q_swap fault), one run after a fresh `make all layout` on 2 cores, 2026-12-24.
