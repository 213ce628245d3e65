# Start: the tap rises with a 60 to 70 us time constant

Two figures of the start were listed without a cause: the tap sat 1.25 to 3.86 mV above the filter output just before the buffer's hand-over (startup and enable benches), and with the clock held until 200 us after enable the output sat at 0.4985 V, 100 mV under its final value, from 160 to 209 us (late_clock, make order). Both come from one time constant.

## What was run

All at tt, on the schematic, by hand outside the sign-off:

- A start from the 10 us supply ramp with the clock held low for the whole run (tb/late_clock.sp with the clock source at 0 V, recorded to 300 us). ok rises between 40 and 60 us; vg is within 0.1 mV of its final value by 80 us and the supply current within 0.6 % by 120 us. The tap is not:

| Time (us) | 60 | 80 | 120 | 160 | 200 | 250 | 299 |
|---|---|---|---|---|---|---|---|
| tap (V) | 0.1306 | 0.2505 | 0.4005 | 0.4863 | 0.5351 | 0.5677 | 0.5835 |
| vref (V) | 0.0419 | 0.1682 | 0.3541 | 0.4597 | 0.5199 | 0.5601 | 0.5797 |

  From 120 us on the tap approaches its final 0.5994 V as one exponential with a time constant of 71 us (the pairs of points at 120 and 200 us and at 200 and 299 us both give 71 us). The mean of vref from 160 to 209 us is the 0.4985 V that late_clock printed: the output is still rising there, which no amplifier offset would give.

- The impedance of the tap node from a small-signal AC current into it, from the regulating operating point with fast and follow held by ideal sources (a diagnosis deck, not a bench): 600 kohm at low frequency with fast low or high, and a pole at 2.63 kHz (a 61 us time constant) with fast high, against 6.13 kHz with fast low.

## Cause

The tap is a node of the R3 string, which the output branch feeds from the top with a current source. Its source resistance is therefore the string below the tap, about 600 kohm, not the 300 kohm assumed when the filter's bypass was sized (grove_filter-bypass-pole.md). While fast is high the bypassed filter puts C1 and C2 (about 88 pF) on that node: 600 kohm times 88 pF is 53 us, 61 us from the AC run, and 71 us in the start, where the follow switch also puts the output's 10 pF and the buffer on it. The core itself has settled long before.

While the tap rises, the filter output follows it through the bypass paths (RB1, RB2 and their switches) about 17 us behind, so the difference just before the hand-over is the remaining slope times that lag. At the hand-over (64 cycles after the reset is released, about 330 us after ok at tt) the 1.25 mV at tt means, by this estimate, a slope of about 70 uV/us, so the tap is still about 5 mV from its final value. The 3.86 mV at slow_cold were not analysed further here; slower switches and higher resistors there lengthen both the lag and the time constant. Nothing loads the tap: the filter output minus vref is 0.013 to 0.12 mV, so the follow path draws no DC current, which is what design review E1 was about.

## What is left

The settle rows are met (0.428, 0.535 and 0.423 ms from a ramp), since the hand-over's step is within the 0.5 % band about 45 us later and the bypass still has 160 us to clear it. The design review's aim of under 1 mV before the hand-over is not met. A later hand-over would need a longer fast count to keep 160 us after it (a sequencer change that also lengthens every start run in CI), and a faster tap would need a lower-impedance string or less capacitance in the bypassed filter; neither is made yet, so `handover_tap_error` stays in `signoff/pending` with this cause. The unclocked level of late_clock is explained and leaves its pending row.
