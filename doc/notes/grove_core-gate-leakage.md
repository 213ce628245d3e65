# grove_core: gate current of the mirror devices into vg

The core mirror devices are thin-oxide PMOS of 1000 um2 each, and the kit's PSP model gives them a gate tunnelling current. We measured 1.4 nA per 1000 um2 at tt, 27 C with Vsg 0.55 V, 1.1 nA at -20 C, 1.8 nA at 85 C, and 4.2 to 5.8 nA at ff (scratch op runs of one device). The lv NMOS input pair of the amplifier (80 um2) draws 0.3 to 2 nA in the same way.

The current flows out of the gates into vg, which lies outside the output chopper, so the amplifier must supply it with a differential input of I/gm. With about 4000 um2 of gate on vg and gm near 15 uS, the ff hot case is close to 1 mV at the amplifier input and about 5 mV at vref. Most of it is a constant offset that the 27 C trim removes. What is left is the change over temperature, about 0.7 nA per 1000 um2 at tt (roughly 15 ppm/C of box) and 1.6 nA at ff (roughly 30 ppm/C).

The thick-oxide PMOS (sg13_hv_pmos) has no gate current in the model, but its Vsg at 0.93 uA is 0.85 to 1.15 V, which does not fit a 1.14 V supply. The first cut keeps the thin-oxide mirror. The tc row at every corner shows what the leakage costs, and the fixes to try next are a larger amplifier tail (gm), less gate area on vg for the bias copies, or a buffer between the amplifier output and the mirror gates.

## Now

The gate current turned out to be almost the whole of the fast_hot tc figure (tc-fast-hot.md). The amplifier tail is now doubled, which doubles the input gm, and the filtered bias copies MIA, MIB and MIC are 40 um2 each. What sits on vg and vgf is the three 1000 um2 mirror devices, MSE (250 um2, kept for the start-up threshold) and the three small copies: 6.7 nA at tt, 2.7 nA at slow_cold and 18.3 nA at fast_hot in the core bench's operating points, against 7.9, 3.1 and 21.4 nA before. The amplifier's input error vb minus va at fast_hot fell from -1.56 to -0.77 mV.

The load devices ML1 and ML2 of the amplifier draw gate current into their own gate node nd in the same way, 1.5 nA together at fast_hot. It reaches the output as a current error of the load mirror, so it counts like gate current on vg, and it is the reason the loads were not made larger.
