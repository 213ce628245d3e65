# main: the ripple figure measured the settling ramp

## Symptom

At fast_hot main printed 12.58 uV of ripple, and up to 33.5 uV over the mismatch samples. Over the 50 us window vref was still falling by about 400 uV, because the filter was still settling towards its final value.

## Cause

The 200 kHz sums of tb/inc/ripple.inc took only the mean out. A ramp of slope a over whole periods puts 2a / (2 pi 200 kHz) into the sine term, which is 12.7 uV for -8 V/s. The true 200 kHz component of that record is under 0.1 uV.

## Fix

The measurement now fits a straight line to the window together with the window's own Fourier series (100 kHz fundamental up to 400 kHz), and takes the 200 kHz amplitude with the line's share removed. Over whole periods the sines are orthogonal to each other and to the mean, but not to the line, so fitting them together keeps a real 200 kHz ripple out of the slope and the slope out of the ripple. It is exact for a line plus those harmonics.

The fitted line also gives the drift over the window, which main now prints as `vref_drift_uv`. The deck states a bound (`set drift_limit_uv = 2000` in main, 2 mV, less than one trim step), and a record that moves by more than that has not settled, so the run stops before it prints vref, idd or ripple. A deck that sets no bound stops too.

## Tests

`tests/tools/ripple.test` runs the include on generated signals:

| Case | Reads |
|---|---|
| -8 V/s ramp alone | 0.0000003 uV (12.7 uV without the line) |
| 100 uV at 200 kHz on the same ramp | 100.001 uV |
| 100 uV at 200 kHz | 100.001 uV |
| 200 uV at 200 kHz | 200.002 uV |
| 50 uV in quadrature with 1 mV at 100 and 400 kHz | 49.996 uV |
| 1.5 mV of drift, falling or rising, against 1 mV | no figure, exit 1 |
| no drift bound in the deck | no figure, exit 1 |

## Result

Hand runs of main at the former failing samples (schematic): fast_hot sample 9 drifts by -317 uV over the window and reads 2.23 uV of ripple, slow_cold samples 10 and 12 drift by 39 and 74 uV and read 0.84 and 1.30 uV.
