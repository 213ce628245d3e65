# grove_core: well ties for the 50 um PMOS

The first full drawing had one ntap strip down the west side of the main n-well. The mirror fingers, MCB and MSE are 50 um long, and the kit's deck flagged every PMOS whose active area lies more than 20 um from an nSD well tie:

```
LU.a: Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00
```

There were 11 markers, centred where the fingers pass beyond 20 um from the west strip.

## Fix

The mirror pitch went from 13 to 14.5 um, which leaves room for a 1 um ntap strip over every finger, between its gate contact strip and the next finger. Strips also run over MCB and MSE, and the vdd rail over the bias row is an ntap strip too. The strips start just east of the vdds bar (they are vdd, the bar is vdds) and join a vertical strip at the east end of the well, which joins the west strip along the bottom of the well. No part of any PMOS is now more than about 11 um from a tie (the top of a cascode, whose tie is under it).

The bias rows moved up with the mirror, so every y position above the mirror in `layout/grove_core.tcl` is now taken from the row below it instead of being written out.
