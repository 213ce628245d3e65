# grove_core: block bench on the extracted netlist

`tb/blocks/core_op.sp` runs grove_core alone, as signoff extracts it, with the bias outputs held at fixed levels (iamp and ibuf at 0.45 V, sense at 0.5 V), en_n and fast low, and vg fed through 1 Mohm, about the output resistance of the amplifier. It prints the block's supply current where vb equals va, which is where the amplifier would hold the loop.

## What failed first

We first closed the loop with an amplifier stand-in, an E source of 60 dB on vb - va around 0.6 V behind the same 1 Mohm. On the schematic this converges at tt and fast_hot. On the extracted netlist it converged at no corner but slow_cold:

- With hints on vg, va, vb and t15 only, Newton diverged at tt, or, with `selft=0` added by hand, landed at vg = 50 V with the mirror off.
- With hints on every plain node of the core (vgf, vcas, ca, cb, co, nb, nq and vdds too) it still diverged at tt and fast_hot.
- A stand-in limited to 0.4 V either side of its midpoint (tanh) diverged the same way.
- Stepping the stand-in's gain from 0 in a `dc` sweep, with `selft=0` added, converged at gain 0 and jumped to the 50 V state at the next point (gain 50).

With vg held by a plain source, the extracted core converges at tt from scratch and gives the same currents as the schematic, so the drawing was not at fault. The loop through a high-gain stand-in is what Newton cannot take here, as with the whole chip (corner-operating-point.md).

## What the bench does

The loop is left open. vg is swept from the supply down by 0.9 V in 5 mV steps through the 1 Mohm. At the first point every device is off, so Newton starts easily, and each later point starts from the one before. The balance point is the last rising zero crossing of vb - va. Below the diodes' turn-on vb - va is also near zero, but it approaches from below and never crosses, and past the balance point it is positive to the end of the sweep. The bench checks that the crossing has the diodes on (va between 0.3 and 0.8 V), a supply current between 2 and 16 uA, vg at least 0.2 V inside both rails and vb - va positive at the end of the sweep, and otherwise stops with an error. A run takes 2 to 4 s of CPU.

| Corner | Supply current | vg | va | t15 |
|---|---|---|---|---|
| tt | 4.473 uA | 0.6013 V | 0.5613 V | 0.6190 V |
| slow_cold | 4.091 uA | 0.5011 V | 0.6438 V | 0.6210 V |
| fast_hot | 4.926 uA | 0.7711 V | 0.4580 V | 0.6167 V |

The schematic gives 4.513, 4.125 and 4.975 uA, so the drawn block draws 0.8 to 1.0 % less, which is the head resistance of the folded rppd units. The row core_current asks for 3 to 11 uA: at least the 3 uA that the plan allocates to the three branches, and at most the 11 uA that it allows the whole reference when the branches rise for noise.

## Self-heating in the extracted netlist

The schematic sets `selft=0` on every npn13G2 (corner-operating-point.md). The extracted netlist has no such parameter, so its 280 units (the 64 dummies included, all terminals on vss) run with the kit's default `selft=1`. An early version of this bench, with `gminsteps=10 srcsteps=10`, failed its first point at fast_hot on the extracted netlist and passed once `selft=0` was added to every npn13g2 line by hand. With ngspice's default stepping and `itl2=1000` it passes as extracted. The whole-chip benches will meet the same difference once grove.toml takes the drawn core.
