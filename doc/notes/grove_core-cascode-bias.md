# grove_core: cascode bias from a scaled mirror copy

## Symptom

The first core set the gates of the three cascodes (CA, CB, CO) one rhigh drop below vdds (RCB, 450 um, about 1.46 Mohm at tt) plus the Vsg of a small PMOS diode (MPD). The core bench now prints, for every mirror device and cascode, the drain-source voltage minus the device's own saturation voltage (vds - vdss from the PSP operating point). On the first core, from the schematic, these margins were:

| Corner | Mirror A, B, O | Cascodes A, B | Cascode O |
|---|---|---|---|
| tt | 157 mV | 131 mV | 75 mV |
| slow_cold | 225 mV | -35 mV | -14 mV |
| fast_hot | 54 mV | 406 mV | 256 mV |

At slow_cold all three cascodes were in triode, so the mirror drains followed va and the tap voltage again, and at fast_hot the mirror devices kept only 54 mV.

## Cause

rhigh reads about 39 % high at slow_cold and 35 % low at fast_hot, while the mirror's saturation voltage moves the other way (0.205 V at ss and -20 C, 0.265 V at ff and 85 C). An I times R drop cannot follow both, so the drop was too large in the cold and too small in the heat.

## Fix

The cascode gate (vcas) is now one Vsg of MCB below vdds. MCB is a copy of the mirror device (L 50 um, W 2.2 um instead of 20 um) connected as a diode and fed by the existing sink MNS, about 0.3 uA. It runs at about 2.8 times the mirror's current density, so its Vsg exceeds the mirror's by roughly (sqrt(2.8) - 1) times the overdrive, and that excess follows the mirror's own saturation voltage over process and temperature.

For the excess to reach the mirror drain unchanged, the cascode's Vsg must not carry terms that the bias diode does not share. The cascodes are therefore long (L 10 um, W 20 um, weak inversion) and each has its n-well tied to its own source, which removes the 0.3 V of source-body bias they had before. RCB and MPD are gone.

With the amplifier changes of the same revision (grove_ea-cascode-bias.md, tc-fast-hot.md), `signoff sim signoff/grove.toml core --corner tt,slow_cold,fast_hot --samples 0 -j 2` gives, from the schematic:

| Corner | Mirror A, B, O | Cascodes A, B | Cascode O | core_margin_mv |
|---|---|---|---|---|
| tt | 87 mV | 170 mV | 114 mV | 86.9 |
| slow_cold | 63 mV | 99 mV | 124 mV | 62.9 |
| fast_hot | 120 mV | 305 mV | 151 mV | 120.4 |

The project row core_headroom holds the smallest of these at 50 mV or more. The spread from 63 to 120 mV comes from the mirror's overdrive (0.205 to 0.265 V) and from the weak-inversion Vsg of the cascodes, which falls faster with temperature than the bias diode's. A narrower MCB raises every corner together, and so does a different cascode: with cascodes of W 10 um and MCB of W 1.9 um the mirror kept 40 mV at slow_cold and 94 mV at fast_hot. The spread of about 57 mV belongs to the arrangement, so the fast_hot figure sits a little above the 100 mV aimed at in order to keep slow_cold above 60 mV.

The mirror drains now sit 0.27 to 0.39 V below vdd. At slow_cold (1.14 V, va 0.644 V) that leaves 0.22 V across cascode A, which is still 99 mV above its saturation voltage.
