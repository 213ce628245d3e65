# grove_seq: the self-checking bench

tb/logic/grove_seq_tb.sv runs grove_seq in Icarus twice over: one instance driven straight from the bench's en and ok, and the one inside the real-number model, which makes its own ok from en. Both share the bench's 200 kHz clock. The `logic_bench` command bench in signoff/grove.toml compiles it with the typical model parameters (model/params/tt) and prints `failures` and `unknown_outputs`.

Edges are counted from the release of reset (en and ok both high), on the edge at which the output is first seen low. The synchroniser takes two edges, so follow must fall on edge 66 and fast on edge 98, which is 64 and 96 cycles after the counter leaves reset.

| Check | How |
|---|---|
| Normal start | follow falls on edge 66 and fast on edge 98, and both stay low for 200 more cycles |
| Reset at any count | en or ok is pulled low a quarter period after each of edges 0 to 110; fast and follow must be high 1 ns later, with no clock edge, and stay high |
| Restart after a short drop | after each of those drops (0.3 of a period) the count starts again, with the same edges 66 and 98 |
| Very short drops | a 50 ns drop of en in the low phase and a 20 ns drop of ok in the high phase each reset the count |
| Clock stopped while counting | stopped for 50 periods after 40 edges; the outputs hold, and fast still falls on edge 98 |
| Clock stopped in reset | en rises with the clock stopped; nothing is released for 200 periods, and the count is normal once the clock runs |
| Clock stopped after done | the outputs stay low while it is stopped and after it restarts |
| Model | ok rises exactly the start-up delay after en, follow and fast fall on edges 66 and 98 after ok, vref is within 0.5 % of its final value when fast falls, and en low resets ok, fast and follow at once |

The reset test starts with en, ok, clk and trim unknown, pulls en low alone (ok stays unknown) and counts from then on every sample, on both clock edges, at which fast, follow or the model's ok, fast, follow or vref (NaN) is unknown.

Three changes to the RTL were each caught when tried by hand: the done compare one count early (tests/faults/seq_count_short.patch, 228 failures), a synchroniser reset on the clock instead of at once (725 failures and 9 unknown outputs) and a synchroniser whose second stage takes a constant 1 (453 failures).
