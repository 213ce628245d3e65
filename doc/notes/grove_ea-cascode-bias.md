# grove_ea: cascode biases and the diode-side load cascode

## Symptom

The first amplifier set its PMOS cascode gate (pcas) an rhigh drop (RP) below the current-source bias pbias, and its NMOS cascode gate (ncas) an rhigh drop (RN) above a diode copy of the load. The core bench prints vds - vdss for the amplifier's current sources, loads and cascodes. On the first amplifier, from the schematic:

| Corner | MP1, MP2 | MC1 | ML1 | ML2 | ML1C | ML2C |
|---|---|---|---|---|---|---|
| tt | 98 mV | 260 mV | 61 mV | 54 mV | 203 mV | 8 mV |
| slow_cold | 146 mV | 289 mV | 78 mV | 75 mV | 150 mV | 49 mV |
| fast_hot | 36 mV | 226 mV | 30 mV | 17 mV | 320 mV | -30 mV |

## Cause

RP and RN have the same fault as the core's old cascode bias (grove_core-cascode-bias.md): rhigh moves by -35 to +39 % over the corners while the saturation voltages they protect move the other way.

The diode-side load cascode ML2C could not be fixed by any bias. Its drain is the load's gate (nd), so its drain-source voltage is the load's Vgs minus the load's own drain-source voltage. Both devices saturated with 50 mV each needs Vgs - vdss of the load to exceed the cascode's vdss by 100 mV. For the long lv NMOS load Vgs - vdss is about the threshold, 0.10 V at ff and 85 C, against 0.24 V needed. No sizing of the lv load gets there at fast_hot.

## Fix

- pcas comes from MPC, a copy of the current sources MP1 and MP2 connected as a diode and run at about three times their current density by its own sink MNQ. MPC is W 1.2 um and L 17.5 um, so that its 21 um2 keep the mismatch small. With 7.5 um2 (W 0.75 um, L 10 um) the current sources kept 66 mV nominally at tt, but only 48 mV in one of the core bench's 30 mismatch samples. pbias comes from MPB alone, which no longer has a resistor below it.
- The current sources are now long (W 10 um, L 10 um, strong inversion), and so are the PMOS cascodes MC1 and MC2 (W 20 um, L 10 um), whose n-wells are tied to their sources for the same reason as in the core.
- ncas comes from a diode of three load units in series (MNN, MNN2, MNN3, each W 2 um, L 60 um like ML1 and ML2), which carries the MPN current at 2.9 times the load's density.
- ML2C is gone. ML2 is a plain diode at nd, and ML1 keeps its cascode ML1C (W 8 um, L 20 um). ML1 and ML2 now see different drain voltages (about 0.34 and 0.42 V at tt), which the 60 um loads turn into a small constant current error.

From the schematic, `signoff sim signoff/grove.toml core --corner tt,slow_cold,fast_hot --samples 0 -j 2`:

| Corner | MP1, MP2 | MC1 | ML1 | ML2 | ML1C | ea_margin_mv |
|---|---|---|---|---|---|---|
| tt | 88 mV | 192 mV | 106 mV | 187 mV | 126 mV | 88.1 |
| slow_cold | 79 mV | 289 mV | 95 mV | 230 mV | 108 mV | 78.5 |
| fast_hot | 99 mV | 75 mV | 115 mV | 139 mV | 192 mV | 74.7 |

The project row ea_headroom holds the smallest at 50 mV or more. Over the 30 mismatch samples of the same bench at tt (`signoff sim signoff/grove.toml core --corner tt -j 2`) the smallest figures are 69 mV here and 73 mV for the core. The tail and current sources were also raised in this revision (tc-fast-hot.md), so the currents in these figures are about twice the first amplifier's.
