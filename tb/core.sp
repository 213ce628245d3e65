* GROVE core: diode voltages and mirror headroom at the operating point, switches held in one phase

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/grove.spice

.param vdd=1.2
.option method=gear reltol=1e-4 itl1=1000 gminsteps=10 srcsteps=10 rshunt=1e12

* supply, static clock, enable and trim code 8
vsupply supply 0 {vdd}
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

* Q1 against Q2 at equal current, the bipolar part of the spread
let dvbe = (v(xgrove.va) - v(xgrove.xcore.nq)) * 1e3
let offset = (v(xgrove.vb) - v(xgrove.va)) * 1e3
let tap8 = v(xgrove.t8)
echo "dvbe_mv = $&dvbe"
echo "vb_minus_va_mv = $&offset"
echo "tap8_v = $&tap8"

* start-up output at the running point, as a fraction of the supply
let ok_fraction = ok_op / supply_op
echo "ok_fraction = $&ok_fraction"

* headroom: drain-source voltage over the device's own saturation voltage, mV
* A device without operating-point values keeps the 1e6 start value, which stops the run.
let core_margins = vector(6) * 0 + 1e6
let core_margins[0] = (@n.xgrove.xcore.xma.nsg13_lv_pmos[vds] - @n.xgrove.xcore.xma.nsg13_lv_pmos[vdss]) * 1e3
let core_margins[1] = (@n.xgrove.xcore.xmb.nsg13_lv_pmos[vds] - @n.xgrove.xcore.xmb.nsg13_lv_pmos[vdss]) * 1e3
let core_margins[2] = (@n.xgrove.xcore.xmo.nsg13_lv_pmos[vds] - @n.xgrove.xcore.xmo.nsg13_lv_pmos[vdss]) * 1e3
let core_margins[3] = (@n.xgrove.xcore.xca.nsg13_lv_pmos[vds] - @n.xgrove.xcore.xca.nsg13_lv_pmos[vdss]) * 1e3
let core_margins[4] = (@n.xgrove.xcore.xcb.nsg13_lv_pmos[vds] - @n.xgrove.xcore.xcb.nsg13_lv_pmos[vdss]) * 1e3
let core_margins[5] = (@n.xgrove.xcore.xco.nsg13_lv_pmos[vds] - @n.xgrove.xcore.xco.nsg13_lv_pmos[vdss]) * 1e3
let ea_margins = vector(7) * 0 + 1e6
let ea_margins[0] = (@n.xgrove.xea.xmp1.nsg13_lv_pmos[vds] - @n.xgrove.xea.xmp1.nsg13_lv_pmos[vdss]) * 1e3
let ea_margins[1] = (@n.xgrove.xea.xmp2.nsg13_lv_pmos[vds] - @n.xgrove.xea.xmp2.nsg13_lv_pmos[vdss]) * 1e3
let ea_margins[2] = (@n.xgrove.xea.xmc1.nsg13_lv_pmos[vds] - @n.xgrove.xea.xmc1.nsg13_lv_pmos[vdss]) * 1e3
let ea_margins[3] = (@n.xgrove.xea.xmc2.nsg13_lv_pmos[vds] - @n.xgrove.xea.xmc2.nsg13_lv_pmos[vdss]) * 1e3
let ea_margins[4] = (@n.xgrove.xea.xml1.nsg13_lv_nmos[vds] - @n.xgrove.xea.xml1.nsg13_lv_nmos[vdss]) * 1e3
let ea_margins[5] = (@n.xgrove.xea.xml2.nsg13_lv_nmos[vds] - @n.xgrove.xea.xml2.nsg13_lv_nmos[vdss]) * 1e3
let ea_margins[6] = (@n.xgrove.xea.xml1c.nsg13_lv_nmos[vds] - @n.xgrove.xea.xml1c.nsg13_lv_nmos[vdss]) * 1e3
if vecmax(core_margins) > 1e5 or vecmax(ea_margins) > 1e5
  echo "no operating-point values for a headroom device"
  quit 1
end
print core_margins ea_margins
let core_margin = vecmin(core_margins)
let ea_margin = vecmin(ea_margins)
echo "core_margin_mv = $&core_margin"
echo "ea_margin_mv = $&ea_margin"

.endc
.end
