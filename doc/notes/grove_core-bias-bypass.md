# grove_core: bias lines lag vg through a start

## Symptom

With the revised start-up, a whole-chip start from a 10 us supply ramp with the clock held (tb/blocks/startup_ramp.sp, tt) needed three kicks before the core ran. The first kick brought the replica copy to 86 % of its running current and ok rose at 30.6 us, but the cascoded branches carried almost nothing, the amplifier tail was still off, and sense fell back below the fall threshold. The core regulated only from about 235 us.

## Cause

The cascode bias (through MIC, nb and MNS) and the amplifier and buffer biases (MIA, MIB) are gated by vgf, which follows vg through RF and CF, a 73 us low-pass at tt and more at slow_cold. After a ramp or an enable, CF holds vgf at the supply, so those lines arrive long after vg has moved. This is finding V1 of the plan review. The uncascoded sense copy sees vg itself, so the start-up read a running core that was not there.

## Fix

A bypass switch MBY (lv NMOS 4/0.5 um) across RF, gated by fast, which the sequencer holds high from reset until 96 clock cycles after release. grove_core gets the port fast for it. An NMOS suffices because the bias only matters once vg is below about 0.8 V, where its gate drive from fast is 0.4 V or more. Above that the switch is off and vgf lags, which costs nothing because no mirror conducts there. Once fast falls, the switch leaves only its junctions and a few pA of drain leakage across RF, with no voltage across it in steady state.

## Result

tb/blocks/startup_ramp.sp at tt, run by hand with the revised start-up and the ok edge guard (startup-timestep.md), 300 us in 204 s of CPU: one kick, ok rises at 37.2 us and stays high, the amplifier tail carries 1.00 uA when ok rises (1.14 uA running), and va and vb are within 1 mV from about 60 us. The tap then follows with a time constant of roughly 60 us, because the R3 string charges the filter capacitors through their bypass. At 300 us the tap is at 0.592 V with the clock held (one chopper phase) and the supply current is 8.09 uA. The clocked start is in the startup bench.
