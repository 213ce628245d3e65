* Sequencer in its done state (fast low): Q and both latch loops of done_reg, sync0_reg and sync1_reg
.ic v(xgrove.xseq.done)={vdd} v(xgrove.xseq.xdone_reg.net5)={vdd} v(xgrove.xseq.xdone_reg.net1)=0 v(xgrove.xseq.xdone_reg.net2)=0 v(xgrove.xseq.xdone_reg.net4)={vdd} v(xgrove.xseq.xdone_reg.net6)=0
.ic v(xgrove.xseq.sync0)={vdd} v(xgrove.xseq.xsync0_reg.net5)={vdd} v(xgrove.xseq.xsync0_reg.net1)=0 v(xgrove.xseq.xsync0_reg.net2)=0 v(xgrove.xseq.xsync0_reg.net4)={vdd} v(xgrove.xseq.xsync0_reg.net6)=0
.ic v(xgrove.xseq.sync1)={vdd} v(xgrove.xseq.xsync1_reg.net5)={vdd} v(xgrove.xseq.xsync1_reg.net1)=0 v(xgrove.xseq.xsync1_reg.net2)=0 v(xgrove.xseq.xsync1_reg.net4)={vdd} v(xgrove.xseq.xsync1_reg.net6)=0
* Tie cell of sync0's D input: its inner node (the gate of the pull-up) is held
* only by a diode-connected NMOS and gate leakage, about 60 mV at tt. Without a
* hint the operating point diverges to NaN.
.nodeset v(xgrove.xseq.xtie_hi0.net1)=0
