# main: the ripple figure was taken from a constant

## Symptom

main printed a 200 kHz component of about 3 uV at tt whatever the node did. A 10 mV sine at 200 kHz on a test deck came out as 1.28 uV.

## Cause

`meas tran vref avg v(vref)` made a one-point vector named vref, and the later `v(vref)` in the Fourier products read that vector instead of the node. The integral then ran over a constant, and the figure was integration residue.

## Fix

The mean is now `vref_mean`, so `v(vref)` is the node again, and the mean is taken out before the products. At tt the figure is 1.39 uV (signoff sim main at tt, schematic). The measurement still has no tests on signals with a known answer; that item is open in signoff/pending.
