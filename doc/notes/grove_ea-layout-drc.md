# grove_ea: two DRC errors of the wiring scheme

Two violations came up while the layout script was brought up. Both came from the generic channel wiring rather than from a device, so the script now prevents them for every net.

## Metal2 area on a single-stub track

The first GDS had one M2.d error (Metal2 area under 0.144 um2) at the right end of the mnn3 row. The nn2 track of that channel was reached by one stub only, so the track was just the 0.32 x 0.3 um landing pad of its via1 (0.096 um2). Every track is now at least 0.6 um long (0.18 um2).

## Metal1 notch between two stubs of one net

With the end dummies added and the bias mirror moved into the pair row, one M1.b error (Metal1 space or notch, 0.18 um) appeared at x = 38.9 um. A vss stub of the tail MNT and a vss stub of MNB came down into the same channel 0.48 um apart, and their 0.32 um via pads left a 0.16 um notch. The script's stub check skipped pairs on the same net. It now also refuses two stubs of one net that are less than 0.5 um apart unless they coincide, and the tail MNT was moved along its row until every strip of the pair row keeps at least 0.5 um from its strips.
