* grove_seq block testbench: synthesised std-cell netlist at transistor level
* Run 1 counts after reset by en and by ok, runs 2 and 3 hold the done state with the clock
* stopped low and high.
* Corners: swap the .lib section and vdd, and set the temperature from outside.

.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/grove_seq.spice

.param vdd=1.2
.option method=gear reltol=1e-4

* supply and inputs
vsupply supply 0 {vdd}
rsupply supply vdd 10
cdecouple vdd 0 100p
vclock clock_src 0 pulse(0 {vdd} 1u 2n 2n 2.498u 5u)
rclock clock_src clk 1k
venable enable_src 0 pwl(0 0 20.5u 0 20.502u {vdd})
renable enable_src en 1k
vok ok_src 0 pwl(0 0 2u 0 2.002u {vdd} 520u {vdd} 520.002u 0 530.5u 0 530.502u {vdd})
rok ok_src ok 1k

* Breakpoints every 0.1 ns through each clock edge and each en or ok edge. Many
* flops switching inside one long step can drive a PSP evaluation to NaN, after
* which ngspice stops with a timestep too small; the forced short steps avoid it.
* These sources load nothing.
vtick tick 0 pwl(0 0 0.9995u 0 0.9996u 0.001 0.9997u 0 0.9998u 0.001 0.9999u 0
+ 1.0000u 0.001 1.0001u 0 1.0002u 0.001 1.0003u 0 1.0004u 0.001 1.0005u 0 1.0006u 0.001
+ 1.0007u 0 1.0008u 0.001 1.0009u 0 1.0010u 0.001 1.0011u 0 1.0012u 0.001 1.0013u 0
+ 1.0014u 0.001 1.0015u 0 1.0016u 0.001 1.0017u 0 1.0018u 0.001 1.0019u 0 1.0020u 0.001
+ 1.0021u 0 1.0022u 0.001 1.0023u 0 1.0024u 0.001 1.0025u 0 1.0026u 0.001 1.0027u 0
+ 1.0028u 0.001 1.0029u 0 1.0030u 0.001 1.0031u 0 1.0032u 0.001 1.0033u 0 1.0034u 0.001
+ 1.0035u 0 2.5u 0) r=0
rtick tick 0 1k
vtick_async tick_async 0 pwl(0 0 20.4995u 0 20.4996u 0.001 20.4997u 0 20.4998u 0.001
+ 20.4999u 0 20.5000u 0.001 20.5001u 0 20.5002u 0.001 20.5003u 0 20.5004u 0.001 20.5005u 0
+ 20.5006u 0.001 20.5007u 0 20.5008u 0.001 20.5009u 0 20.5010u 0.001 20.5011u 0
+ 20.5012u 0.001 20.5013u 0 20.5014u 0.001 20.5015u 0 20.5016u 0.001 20.5017u 0
+ 20.5018u 0.001 20.5019u 0 20.5020u 0.001 20.5021u 0 20.5022u 0.001 20.5023u 0
+ 20.5024u 0.001 20.5025u 0 20.5026u 0.001 20.5027u 0 20.5028u 0.001 20.5029u 0
+ 20.5030u 0.001 20.5031u 0 20.5032u 0.001 20.5033u 0 20.5034u 0.001 20.5035u 0
+ 519.9995u 0 519.9996u 0.001 519.9997u 0 519.9998u 0.001 519.9999u 0 520.0000u 0.001
+ 520.0001u 0 520.0002u 0.001 520.0003u 0 520.0004u 0.001 520.0005u 0 520.0006u 0.001
+ 520.0007u 0 520.0008u 0.001 520.0009u 0 520.0010u 0.001 520.0011u 0 520.0012u 0.001
+ 520.0013u 0 520.0014u 0.001 520.0015u 0 520.0016u 0.001 520.0017u 0 520.0018u 0.001
+ 520.0019u 0 520.0020u 0.001 520.0021u 0 520.0022u 0.001 520.0023u 0 520.0024u 0.001
+ 520.0025u 0 520.0026u 0.001 520.0027u 0 520.0028u 0.001 520.0029u 0 520.0030u 0.001
+ 520.0031u 0 520.0032u 0.001 520.0033u 0 520.0034u 0.001 520.0035u 0 530.4995u 0
+ 530.4996u 0.001 530.4997u 0 530.4998u 0.001 530.4999u 0 530.5000u 0.001 530.5001u 0
+ 530.5002u 0.001 530.5003u 0 530.5004u 0.001 530.5005u 0 530.5006u 0.001 530.5007u 0
+ 530.5008u 0.001 530.5009u 0 530.5010u 0.001 530.5011u 0 530.5012u 0.001 530.5013u 0
+ 530.5014u 0.001 530.5015u 0 530.5016u 0.001 530.5017u 0 530.5018u 0.001 530.5019u 0
+ 530.5020u 0.001 530.5021u 0 530.5022u 0.001 530.5023u 0 530.5024u 0.001 530.5025u 0
+ 530.5026u 0.001 530.5027u 0 530.5028u 0.001 530.5029u 0 530.5030u 0.001 530.5031u 0
+ 530.5032u 0.001 530.5033u 0 530.5034u 0.001 530.5035u 0)
rtick_async tick_async 0 1k

xseq clk en ok fast follow vdd 0 grove_seq
cfast fast 0 10f

* Done state for run 2: Q and both latch loops of done_reg, sync0_reg and sync1_reg.
* Run 1 starts with en low, so the reset clears this state at once.
.ic v(xseq.done)={vdd} v(xseq.xdone_reg.net5)={vdd} v(xseq.xdone_reg.net1)=0 v(xseq.xdone_reg.net2)=0 v(xseq.xdone_reg.net4)={vdd} v(xseq.xdone_reg.net6)=0
.ic v(xseq.sync0)={vdd} v(xseq.xsync0_reg.net5)={vdd} v(xseq.xsync0_reg.net1)=0 v(xseq.xsync0_reg.net2)=0 v(xseq.xsync0_reg.net4)={vdd} v(xseq.xsync0_reg.net6)=0
.ic v(xseq.sync1)={vdd} v(xseq.xsync1_reg.net5)={vdd} v(xseq.xsync1_reg.net1)=0 v(xseq.xsync1_reg.net2)=0 v(xseq.xsync1_reg.net4)={vdd} v(xseq.xsync1_reg.net6)=0

.control
set num_threads=1

* run 1: clock at 200 kHz, rising edges at 1 us + k * 5 us
tran 10n 1030u 0 100n
let vdd_level = v(supply)[0]
let half = vdd_level / 2
set vdd_level = "$&vdd_level"
meas tran fast_in_reset find v(fast) at=15u
meas tran fall_en when v(fast)=half fall=1
meas tran rise_ok when v(fast)=half rise=1 td=510u
meas tran fall_ok when v(fast)=half fall=1 td=530u
meas tran idd_count avg i(vsupply) from=30u to=500u
meas tran idd_done_running avg i(vsupply) from=1020u to=1030u

* en rose at 20.5 us: first edge 21 us, release edge 26 us
* ok rose at 530.5 us: first edge 531 us, release edge 536 us
let periods_en_first = (fall_en - 21u) / 5u
let periods_en_release = (fall_en - 26u) / 5u
let periods_ok_first = (fall_ok - 531u) / 5u
let periods_ok_release = (fall_ok - 536u) / 5u
let reset_delay_ns = (rise_ok - 520u) * 1e9
let idd_count_na = -idd_count * 1e9
let idd_done_running_na = -idd_done_running * 1e9

echo
echo "grove_seq results, run 1"
print fast_in_reset
print periods_en_first periods_en_release periods_ok_first periods_ok_release
print reset_delay_ns idd_count_na idd_done_running_na

* run 2: done state from .ic, en and ok high, clock stopped low
alter @vclock[pulse] = [ 0 0 0 2n 2n 1u 2u ]
alter @venable[pwl] = [ 0 $vdd_level 1 $vdd_level ]
alter @vok[pwl] = [ 0 $vdd_level 1 $vdd_level ]
tran 10n 100u
meas tran static_fast_max max v(fast)
meas tran static_done_min min v(xseq.done)
meas tran idd_static avg i(vsupply) from=50u to=100u
let idd_static_na = -idd_static * 1e9

echo
echo "grove_seq results, run 2"
print static_fast_max static_done_min idd_static_na

* run 3: as run 2 with the clock stopped high
alter @vclock[pulse] = [ $vdd_level $vdd_level 0 2n 2n 1u 2u ]
tran 10n 100u
meas tran high_fast_max max v(fast)
meas tran high_done_min min v(xseq.done)
meas tran idd_high avg i(vsupply) from=50u to=100u
let idd_high_na = -idd_high * 1e9

echo
echo "grove_seq results, run 3"
print high_fast_max high_done_min idd_high_na
quit
.endc
.end
