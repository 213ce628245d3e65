# 85 C on 1.14 V: main regulates, the static operating point does not converge

The specification's ranges hold 85 C at 1.14 V, which the lock's corners do not pair. `make crossings` runs main and the start from a supply ramp there (corners ss_hot and ff_hot_low of signoff/grove_crossings.toml), beside the block benches.

## main

With the operating-point hints on their real nodes (nodeset-line-dropped.md), main reaches its state at both crossings and regulates (`signoff sim signoff/grove_crossings.toml main --corner ss_hot,ff_hot_low --samples 0`, schematic):

| Figure | ss_hot | ff_hot_low |
|---|---|---|
| vref | 0.603009 V | 0.596090 V |
| idd | 9.073 uA | 11.625 uA |
| ripple | 0.028 uV | 0.066 uV |
| drift over the window | +121 uV | -397 uV |

## Static benches

The core bench's plain operating point still fails at both crossings (SPICE3 gmin and source stepping, then the transient op), so core, noise, psrr, stab_core and stab_buf give no figure there. Two hand runs of the core deck at ss_hot tried other starts. Dynamic gmin stepping had not converged after several minutes and was stopped. A temperature sweep from 27 C to 85 C in 2 C steps, with the hints taken from its last point as the cold corners do, converged by plain Newton:

| Figure | ss_hot |
|---|---|
| supply current | 9.011 uA |
| tap t8 | 0.604057 V |
| dvbe | 66.37 mV |
| ok as a fraction of the supply | 0.99992 |
| smallest mirror or cascode margin (CO, the output cascode) | 15.7 mV |
| smallest amplifier margin (ML1C) | -19.7 mV |

So the core regulates there, but the output cascode and one amplifier cascode are at or past the edge of saturation, against the 50 mV of the core_headroom and ea_headroom rows. At 85 C va falls to about 0.46 V, while CO's drain sits at the top of R3 (about 0.62 V), so CO keeps 0.16 V less than CA and CB under the one cascode bias. The same sweep broke the fast_hot operating point of the noise bench, which converges without it, so it is not used in the sign-off benches.

This is open in signoff/pending (crossings).
