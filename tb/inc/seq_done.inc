* Sequencer in its done state (fast low, follow low): Q and both latch loops of
* done_reg, sync0_reg, sync1_reg and of count_5_reg and count_6_reg (the count
* stops at 96, 1100000). A hint alone on count_6 let one mismatch sample at
* fast_hot settle with done set but count_6 low, so follow stayed high.
.ic v(xgrove.xseq.done)={vdd} v(xgrove.xseq.xdone_reg.net5)={vdd} v(xgrove.xseq.xdone_reg.net1)=0 v(xgrove.xseq.xdone_reg.net2)=0 v(xgrove.xseq.xdone_reg.net4)={vdd} v(xgrove.xseq.xdone_reg.net6)=0
.ic v(xgrove.xseq.sync0)={vdd} v(xgrove.xseq.xsync0_reg.net5)={vdd} v(xgrove.xseq.xsync0_reg.net1)=0 v(xgrove.xseq.xsync0_reg.net2)=0 v(xgrove.xseq.xsync0_reg.net4)={vdd} v(xgrove.xseq.xsync0_reg.net6)=0
.ic v(xgrove.xseq.sync1)={vdd} v(xgrove.xseq.xsync1_reg.net5)={vdd} v(xgrove.xseq.xsync1_reg.net1)=0 v(xgrove.xseq.xsync1_reg.net2)=0 v(xgrove.xseq.xsync1_reg.net4)={vdd} v(xgrove.xseq.xsync1_reg.net6)=0
.ic v(xgrove.xseq.count_5)={vdd} v(xgrove.xseq.xcount_5_reg.net5)={vdd} v(xgrove.xseq.xcount_5_reg.net1)=0 v(xgrove.xseq.xcount_5_reg.net2)=0 v(xgrove.xseq.xcount_5_reg.net4)={vdd} v(xgrove.xseq.xcount_5_reg.net6)=0
.ic v(xgrove.xseq.count_6)={vdd} v(xgrove.xseq.xcount_6_reg.net5)={vdd} v(xgrove.xseq.xcount_6_reg.net1)=0 v(xgrove.xseq.xcount_6_reg.net2)=0 v(xgrove.xseq.xcount_6_reg.net4)={vdd} v(xgrove.xseq.xcount_6_reg.net6)=0
* Tie cell of sync0's D input: its inner node (the gate of the pull-up) is held
* only by a diode-connected NMOS and gate leakage, about 60 mV at tt. Without a
* hint the operating point diverges to NaN.
.nodeset v(xgrove.xseq.xtie_hi0.net1)=0
