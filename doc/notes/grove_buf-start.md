# grove_buf: output held below the tap through every start

## Symptom

With the buffer enabled as soon as ok rose, vref ran to 0.961 V at tt, 0.911 V at slow_cold and 0.941 V after an enable, for about 15 us (startup and enable benches, schematic). A regulator that tracks vref would put about 1.6 times its nominal output on the oscillator supply then. Enabled from rest with its input already at 0.6 V, the buffer alone still peaked at 0.778 V (tb/blocks/buf_step.sp).

## Cause

When ok rises, the tap (through the bypassed filter) is still at 0.1 to 0.2 V, below the common-mode range of the NMOS input pair, so the pair has no control and the output device MO pulls vref up until the tap arrives. A buffer enabled from rest also slews past its input, because the first stage starts far from balance.

An earlier version held the buffer off until ok rose (okb drives en_n, and MDP holds MO's gate at the supply while disabled), which only moved the excursion later.

## Fix

After ok rises the buffer first follows its input through a switch, and the amplifier takes over later. The sequencer has a second output, follow, which is high for the first 64 of the 96 cycles of fast, so the hand-over comes 160 us before the bypass ends and whatever step it leaves is cleared while the filter is still bypassed.

While follow is high:

| Device | State |
|---|---|
| MFE, MFF (lv NMOS 2/1 um in series, gates en and follow) | on, vref joined to the buffer input |
| MDF (lv PMOS 0.3/0.5 um, gate follow_n) | on, MO's gate held at the supply, so MO is off |
| MSF (lv NMOS 2/0.5 um in the sink's source, gate follow_n) | off, so the class-A sink draws nothing |
| input pair, mirror and tail | running, so the first stage is biased when it takes over |

Nothing in the buffer draws current from the tap while it follows, so the tap is not pulled down through the bypass resistance (design review E1). MFE keeps the switch open while the buffer is disabled, so the output pull-down MDO never reaches the filter. At the hand-over MO's gate is released from the supply and the sink turns on, so the output can only dip, never rise, while the first stage settles. The switch passes the input with both gates at the supply and the input below 0.65 V, which an NMOS pair does with margin at 1.14 V.

grove_buf gets a port follow and grove_seq a port follow, wired in the top level.

## Result

`signoff sim signoff/grove.toml startup enable`, schematic:

| Figure | startup tt | startup fast_hot | enable tt | enable fast_hot |
|---|---|---|---|---|
| largest vref after ok (V) | 0.59907 | 0.59456 | 0.59907 | 0.59455 |
| final value (V) | 0.59942 | 0.59483 | 0.59942 | 0.59483 |
| tap minus filter output before the hand-over (mV) | 1.26 | 2.32 | 1.25 | 2.33 |
| filter output minus vref before the hand-over (mV) | 0.013 | 0.121 | 0.013 | 0.121 |
| settle (ms) | 0.428 | 0.423 | 0.418 | 0.413 |

The output approaches its final value from below in every start, and the largest vref is the final value itself. Settling now ends about 45 us after the hand-over, which is where the last step of the start sits.
