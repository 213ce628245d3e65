* Step guard for the ok edge
* The start-up comparator node cmp rises through its inverter's threshold in a
* few hundred ns, and the inverters behind it then switch within a ns. A step
* of some 50 ns that lands there ends in a PSP NaN that every retry keeps, so
* the run stops with a timestep too small. This oscillator loads nothing. Once
* the supply is up it runs at 1 GHz while cmp is between 0.4 and 0.9 V, and
* its edges are breakpoints, so the steps stay under 0.5 ns while the
* comparator turns over in either direction. Elsewhere it runs at 1 kHz.
bguardctl guardctl 0 v=v(xgrove.xstartup.cmp)*(1+tanh((v(vdd)-1.0)*100))/2
aguard %v(guardctl) %v(guard) guardosc
.model guardosc square(cntl_array=[-10 0.35 0.4 0.9 0.95 10] freq_array=[1e3 1e3 1e9 1e9 1e3 1e3]
+ out_low=0 out_high=1m duty_cycle=0.5 rise_time=0.1n fall_time=0.1n)
rguard guard 0 1k
