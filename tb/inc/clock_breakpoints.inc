* Clock-edge breakpoints for the 200 kHz benches
* Breakpoints every 0.1 ns from 0.5 ns before to 3.5 ns after each clock edge,
* then every 1 ns up to the far phase edge of the dead time (30 ns). A long step
* across an edge can drive a PSP evaluation to NaN, and ngspice then stops with a
* timestep too small. The source loads nothing.
vtick tick 0 pwl(0n 0 0.1n 0.001 0.2n 0 0.3n 0.001 0.4n 0 0.5n 0.001 0.6n 0 0.7n 0.001
+ 0.8n 0 0.9n 0.001 1n 0 1.1n 0.001 1.2n 0 1.3n 0.001 1.4n 0 1.5n 0.001 1.6n 0
+ 1.7n 0.001 1.8n 0 1.9n 0.001 2n 0 2.1n 0.001 2.2n 0 2.3n 0.001 2.4n 0 2.5n 0.001
+ 2.6n 0 2.7n 0.001 2.8n 0 2.9n 0.001 3n 0 3.1n 0.001 3.2n 0 3.3n 0.001 3.4n 0
+ 3.5n 0.001 4.5n 0 5.5n 0.001 6.5n 0 7.5n 0.001 8.5n 0 9.5n 0.001 10.5n 0 11.5n 0.001
+ 12.5n 0 13.5n 0.001 14.5n 0 15.5n 0.001 16.5n 0 17.5n 0.001 18.5n 0 19.5n 0.001
+ 20.5n 0 21.5n 0.001 22.5n 0 23.5n 0.001 24.5n 0 25.5n 0.001 26.5n 0 27.5n 0.001
+ 28.5n 0 29.5n 0.001 30.5n 0 2499.5n 0 2499.6n 0.001 2499.7n 0 2499.8n 0.001 2499.9n 0
+ 2500n 0) r=0
rtick tick 0 1k
