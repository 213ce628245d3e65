* GROVE top level: leaf cells only

.include ../build/xschem/grove_core.spice
.include ../build/xschem/grove_ea.spice
.include ../build/xschem/grove_clkgen.spice
.include ../build/xschem/grove_startup.spice
.include ../build/xschem/grove_tapsel.spice
.include ../build/xschem/grove_filter.spice
.include ../build/xschem/grove_buf.spice
.include ../build/grove_seq.spice

.subckt grove vdd vss en clk trim0 trim1 trim2 trim3 vref

* clocks and enable
xclkgen vdd vss en clk p1 p1b p2 p2b clko en_n grove_clkgen
xseq clko en ok fast follow vdd vss grove_seq

* reference core loop
xcore vdd vss en_n vg va vb iamp ibuf sense t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fast grove_core
xea vdd vss en_n vb va vg iamp p1 p1b p2 p2b grove_ea
xstartup vdd vss en vg sense ok okb grove_startup

* trim, ripple filter and output
xtapsel vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 trim0 trim1 trim2 trim3 tap grove_tapsel
xfilter vdd vss tap filt fast grove_filter
xbuf vdd vss okb filt vref vref ibuf follow grove_buf

.ends grove
