* Sequencer done state at 1.2 V, clock low, for the benches' operating-point hints

.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/grove_seq.spice

.param vdd=1.2
.option method=gear reltol=1e-4 itl1=1000 rshunt=1e12
vsupply vdd 0 {vdd}
venable en 0 {vdd}
vok ok 0 {vdd}
vclock clko 0 0
xseq clko en ok fast follow vdd 0 grove_seq

* count 96 and done: Q and both latch loops of every flop
.ic v(xseq.done)={vdd} v(xseq.xdone_reg.net5)={vdd} v(xseq.xdone_reg.net1)=0 v(xseq.xdone_reg.net2)=0 v(xseq.xdone_reg.net4)={vdd} v(xseq.xdone_reg.net6)=0
.ic v(xseq.sync0)={vdd} v(xseq.xsync0_reg.net5)={vdd} v(xseq.xsync0_reg.net1)=0 v(xseq.xsync0_reg.net2)=0 v(xseq.xsync0_reg.net4)={vdd} v(xseq.xsync0_reg.net6)=0
.ic v(xseq.sync1)={vdd} v(xseq.xsync1_reg.net5)={vdd} v(xseq.xsync1_reg.net1)=0 v(xseq.xsync1_reg.net2)=0 v(xseq.xsync1_reg.net4)={vdd} v(xseq.xsync1_reg.net6)=0
.ic v(xseq.count_6)={vdd} v(xseq.xcount_6_reg.net5)={vdd} v(xseq.xcount_6_reg.net1)=0 v(xseq.xcount_6_reg.net2)=0 v(xseq.xcount_6_reg.net4)={vdd} v(xseq.xcount_6_reg.net6)=0
.ic v(xseq.count_5)={vdd} v(xseq.xcount_5_reg.net5)={vdd} v(xseq.xcount_5_reg.net1)=0 v(xseq.xcount_5_reg.net2)=0 v(xseq.xcount_5_reg.net4)={vdd} v(xseq.xcount_5_reg.net6)=0
.ic v(xseq.count_4)=0 v(xseq.xcount_4_reg.net5)=0 v(xseq.xcount_4_reg.net1)={vdd} v(xseq.xcount_4_reg.net2)={vdd} v(xseq.xcount_4_reg.net4)=0 v(xseq.xcount_4_reg.net6)={vdd}
.ic v(xseq.count_3)=0 v(xseq.xcount_3_reg.net5)=0 v(xseq.xcount_3_reg.net1)={vdd} v(xseq.xcount_3_reg.net2)={vdd} v(xseq.xcount_3_reg.net4)=0 v(xseq.xcount_3_reg.net6)={vdd}
.ic v(xseq.count_2)=0 v(xseq.xcount_2_reg.net5)=0 v(xseq.xcount_2_reg.net1)={vdd} v(xseq.xcount_2_reg.net2)={vdd} v(xseq.xcount_2_reg.net4)=0 v(xseq.xcount_2_reg.net6)={vdd}
.ic v(xseq.count_1)=0 v(xseq.xcount_1_reg.net5)=0 v(xseq.xcount_1_reg.net1)={vdd} v(xseq.xcount_1_reg.net2)={vdd} v(xseq.xcount_1_reg.net4)=0 v(xseq.xcount_1_reg.net6)={vdd}
.ic v(xseq.count_0)=0 v(xseq.xcount_0_reg.net5)=0 v(xseq.xcount_0_reg.net1)={vdd} v(xseq.xcount_0_reg.net2)={vdd} v(xseq.xcount_0_reg.net4)=0 v(xseq.xcount_0_reg.net6)={vdd}

.control
set num_threads=1
tran 1n 20n
set filetype=ascii
write seq_done.raw
.endc
.end
