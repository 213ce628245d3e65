# main: a failed operating point took 25 minutes to give up

## Symptom

`signoff sim signoff/grove.toml main --corner fast_hot --samples 0` was still running after 15 minutes of CPU. The log showed the transient operating point failing at one unit of Q1 (timestep too small at the initial time point), the first window's measurement failing, and then the whole search starting again for the second transient after `reset`. With 30 mismatch samples at slow_cold and fast_hot, a sign-off run would have spent about four hours on runs that give no figure.

## Cause

main.sp left the operating-point search at ngspice's defaults: direct Newton with itl1=1000, then dynamic gmin stepping, Gillespie source stepping and a 10 us transient operating point. Each of these ran its full course at fast_hot, and the deck went on to the second transient after the first had no data.

## Fix

main.sp uses the same bounded ladder as the static benches (`gminsteps=10 srcsteps=10`, the older SPICE3 stepping) and stops with an error when the first window gives no chopped mean. A failed fast_hot run now ends in 104 s of CPU (the same command after the change). At tt, where direct Newton converges, nothing changes: vref 0.59954 V and 7.98 uA.

At fast_hot the divergence came from the npn13G2 self-heating, now switched off. The slow_cold cause is still open, and main has not been run since (see corner-operating-point.md).
