# main: the window read the output before it had settled

## Symptom

main's vref at tt lay, sample by sample, between the output that the sample settles to and 0.6 V. Over the 30 samples its windows gave 0.4645 % sigma/mean where the settled outputs give 0.607 %, and a straight line through main's deviation from 0.6 V against the settled deviation had a slope of 0.763 (the run of commit b392af5 below). The drift bound of the ripple measurement (2 mV over the window) was far too loose to see it: sample 3's window read 0.754 mV above its settled output, while its fitted line moved by 0.36 mV at most over the window in any sample.

## Cause

The first of main's two runs started from an operating point in which `.ic` held both filter nodes and vref at 0.6 V. The tap's source is the R3 string below it, about 600 kohm, against the filter's R1 of about 1.05 Mohm, so in the operating point and in the 10 to 20 us mean the held filter pulled the tap about a third of the way towards 0.6 V, and the mean carried only part of the sample's deviation. The second run started the filter there, and its 100 us is short of the filter's modes (46 and 230 us), so the window still read a mix of the two.

Two smaller terms showed up on the way, both of which a start from the operating point leaves out:

- vgf, the gate of the amplifier's and buffer's bias copies, sits behind RF and CF (80 us). The operating point has the chopper in one phase, and vgf starts at that phase's level of vg; in sample 3 that is 2.8 mV from the chopped mean. The tap moves by about -43 uV per mV of vgf (nominal, hand runs), so in sample 3 a free tap still rose by 0.107 mV between 30 and 280 us (a hand run).
- The filter is not free of DC current: leakage (about 22 pA through R1 and 14 pA through R2 in sample 3, from a plain operating point) puts its output 61 uV under the tap's mean once settled. A 1 ms record of sample 3 showed the same 64 uV between the tap's mean and the filter output.

## The row that shows it

`vref_settled` (signoff/grove.toml) holds main's window mean to the output the sample settles to, within 0.3 mV (a tenth of the spread's sigma), over the 30 samples at tt. The settled output is the tap's chopped mean with nothing drawing on it but the filter's leakage, less the drop that the leakage makes across the filter, plus the buffer's offset over the window. It is measured with the filter's two nodes made to follow the tap through bench sources that draw no current from the tap, less the drops of the operating point, and with vgf held at vg's chopped mean plus its own drop across RF (tb/inc/settled.inc does the arithmetic and refuses a free tap that still moves by more than 50 uV over its last period).

With that reference added to the two-run deck as a first run of its own (commit b392af5, `signoff sim signoff/grove.toml main --corner tt --samples 30`, schematic), the row failed: 22 of the 30 samples were more than 0.3 mV off, the worst 1.986 mV (sample 19: main 0.593294 V, settled 0.591309 V), and the nominal run 0.218 mV. Over the samples the settled outputs gave 0.607 % sigma/mean, main's windows 0.4645 %, with a slope of 0.763 between the two. At tt nominal the settled output (0.59944 V) agrees with the startup bench's final value in the CI run of 627ff35 (0.59942 V).

## Fix

main is one transient of 100 us, stopped three times, in which bench sources carry the slow nodes to the levels they settle to and let go before the window (tb/main.sp):

| Time | What the bench sources do |
|---|---|
| 0 | operating point with the sequencer held done and no `.ic` on the filter; its tap, filter and vg, vgf levels give the drops |
| 2 to 42 us | the filter's two nodes follow the tap less their drops, so the tap carries its settled load and nothing more |
| 17 to 44 us | vgf is held at vg's chopped mean over 10 to 15 us plus its drop |
| 42 to 44 us | the filter's nodes are held at the tap's chopped mean over 35 to 40 us less their drops |
| 50 to 100 us | nothing is held; the window |

Each source is a current of 1 mS times its node's distance from the target, switched by ramps that lie between clock edges, and the deck sets the drops and levels while the run is stopped at 1.25, 16.25 and 41.25 us. A first try that switched the sources by `alter` at stops on clock edges stopped with a timestep too small at once; a second held vgf at vg's chopped mean without its 1.3 mV drop across RF, which put the nominal tap 57 uV off while vgf was held, and vgf then drifted back after the release; a third took the tap's mean over windows that did not end on time points (ngspice's `meas avg` runs to the next point), which put up to 80 uV into the mean. The windows now end on the clock's breakpoints.

## Step cap

With the step capped at 250 ns (and the start as first built, the filter set from the tap over 30 to 35 us), five of the 30 slow_cold samples (2, 5, 9, 12 and 16) stopped at a rising clock edge between 67.5 and 87.5 us with a timestep too small, the NaN of transient-cpu-time.md; tt and fast_hot ran through. Whether a run stops changes with the step pattern, not with the circuit:

| Attempt | Result |
|---|---|
| 1. cap 100 ns, hand runs of the five, then all 93 runs with the start as it is now | the five run through; slow_cold sample 8 stops at 67.5 us (hand runs with `set ngdebug` or with the released sources left at 1e-6 of their gain stop there too) |
| 2. `trtol=14` with 250 ns, hand runs of the five | four run through, sample 16 stops at 87.5 us |
| 3. cap 125 or 150 ns, hand runs of the six | all six run through |
| cap 150 ns, all 93 runs | slow_cold sample 1 stops at 87.5 us; every other run gives its figures |

Running a stopped sample again with another cap inside the deck was tried and dropped: the run then ends with its figures, but the log keeps the first attempt's error, and an ngspice error voids a run in the sign-off. main keeps the 150 ns cap, the cheapest of the three that were run in full (9180 s of CPU for the 93 runs against 10260 s with 100 ns, 8 at a time), and slow_cold sample 1 is listed in `signoff/pending` under the ripple row.

## Result

`signoff sim signoff/grove.toml main --corner tt,slow_cold,fast_hot --samples 30` on commit b974d70 (schematic; 9180 s of CPU for the 93 runs, 8 at a time):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| vref, nominal | 0.599434 V | 0.601857 V | 0.594753 V |
| window against settled output, largest over the samples (settle_mv) | 2.2 uV | 1.3 uV (29 samples) | 2.1 uV |
| spread over the samples, sigma/mean | 0.607 % | 0.508 % (29 samples) | 0.741 % |
| line's change over the window (vref_drift_uv) | -1.5 to 2.1 uV | -1.0 to 1.8 uV | -1.3 to 1.7 uV |
| free tap over its last period (free_drift_uv) | -3.8 to 3.8 uV | -1.6 to 1.2 uV | -9.1 to 11.2 uV |
| ripple, samples | 0.32 to 6.96 uV | 0.31 to 6.09 uV | 0.34 to 8.20 uV |

The spread row is judged at tt only. Before the change the same row read 0.464 %, and the line's change over the window reached -356 uV.

Checks on the reference itself, all schematic:

- Long records. The decks of tt nominal and of samples 3, 19 and 25 (the largest deviations from 0.6 V and from the settled output) were run on by hand to 1 ms, with the start as first built (the filter set from the tap over 30 to 35 us and released at 39 us, step cap 250 ns). The mean of vref over 950 to 1000 us (0.5994345, 0.5944481, 0.5913085 and 0.5991015 V) differs from the window of commit b974d70 by 0.5, 0.1, 0.5 and 1.5 uV, and from the window of its own run by at most 4 uV.
- The reference run added to the two-run deck (commit b392af5) and the window of the new deck (commit b974d70) differ by 1 uV at most over the 30 samples at tt, the last digit printed.
- At tt nominal the new window (0.599434 V) is 14 uV from the startup bench's final value in the CI run of 627ff35 (0.59942 V), and at fast_hot (0.594753 V) 0.08 mV from it (0.59483 V).

fast_hot sample 7, which gave no figure because its transient operating point failed with `.ic` on the filter nodes (main-fast-hot-samples.md), now runs: vref 0.600305 V, ripple 1.74 uV. At tt the nominal run took 121 s of CPU with the 100 ns cap on an idle machine, against 133 s for the two-run deck.
