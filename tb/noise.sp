* GROVE noise: output noise 10 Hz to 10 kHz, switches held in one phase

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/grove.spice

.param vdd=1.2
.option method=gear reltol=1e-4 itl1=1000 gminsteps=10 srcsteps=10 rshunt=1e12

* supply, static clock, enable and trim code 8
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10
vclock clock_src 0 0
rclock clock_src clk 1k
venable en 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xgrove vdd 0 en clk trim0 trim1 trim2 trim3 vref grove
cload vref 0 10p

.include inc/nodeset.inc

.control
set num_threads=1
.include inc/corner_start.inc
op
.include inc/state_check.inc

* per-source densities for the FM figures, integrals for the noise report
noise v(vref) vsupply dec 20 10 10k 1
set filetype=ascii
setplot noise1
write noise_density.raw
setplot noise2
write noise.raw
.endc
.end
