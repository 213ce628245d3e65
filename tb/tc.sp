* GROVE tc: one-point trim at 27 C, then the box temperature coefficient from -20 to 85 C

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
save v(vref) v(supply) v(xgrove.fast) v(xgrove.follow) v(xgrove.ok) v(xgrove.va) v(xgrove.xcore.nq) i(vsupply)

* The output is meant to be the mean of both chopper phases, but with the
* clock held high the operating point does not converge (Newton, gmin and
* source stepping, and a DC sweep of the clock source, all fail). Every point
* is therefore taken with the clock held low, in phase p2.
set temp = 27
op
.include inc/state_check.inc
let supply = v(supply)
let fast_now = v(xgrove.fast)
set supply = "$&supply"
set fast_v = "$&fast_now"

* Readings go to the constants plot because every op opens a new plot.
setplot const
let vref_code = vector(16)
let vref_temp = vector(106)
let ptat = vector(106)

* trim codes at 27 C
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = floor($code / 1) - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  alter vtrim0 dc = $supply * bit0
  alter vtrim1 dc = $supply * bit1
  alter vtrim2 dc = $supply * bit2
  alter vtrim3 dc = $supply * bit3
  op
  let index = $code
  let reading = v(vref)
  let vref_code[index] = reading
  let fast_now = v(xgrove.fast)
  if fast_now > $fast_v
    set fast_v = "$&fast_now"
  end
  echo "code $code: vref $&reading V"
end

* code closest to 0.600 V
setplot const
let trim_code = 0
let best = abs(vref_code[0] - 0.6)
let index = 1
while index < 16
  if abs(vref_code[index] - 0.6) < best
    let best = abs(vref_code[index] - 0.6)
    let trim_code = index
  end
  let index = index + 1
end
let vref_27 = vref_code[trim_code]
let bit0 = floor(trim_code / 1) - 2 * floor(trim_code / 2)
let bit1 = floor(trim_code / 2) - 2 * floor(trim_code / 4)
let bit2 = floor(trim_code / 4) - 2 * floor(trim_code / 8)
let bit3 = floor(trim_code / 8) - 2 * floor(trim_code / 16)
alter vtrim0 dc = $supply * bit0
alter vtrim1 dc = $supply * bit1
alter vtrim2 dc = $supply * bit2
alter vtrim3 dc = $supply * bit3

* temperature sweeps at the trimmed code
* An op from scratch does not converge away from 27 C, so the temperature is
* swept as a DC sweep, which starts each point from the one before. Both
* sweeps start at 27 C, where the op converged, and fill a 1 C grid from
* -20 C (index 0) to 85 C. A DC sweep gets itl2 Newton iterations for its
* first point, not itl1.
option itl2=1000
dc temp 27 -20 -1
let sample = 0
while sample < 48
  let vref_temp[47 - sample] = v(vref)[sample]
  let ptat[47 - sample] = v(xgrove.va)[sample] - v(xgrove.xcore.nq)[sample]
  let sample = sample + 1
end
let fast_now = vecmax(v(xgrove.fast))
if fast_now > $fast_v
  set fast_v = "$&fast_now"
end

dc temp 27 85 1
let sample = 0
while sample < 59
  let vref_temp[47 + sample] = v(vref)[sample]
  let ptat[47 + sample] = v(xgrove.va)[sample] - v(xgrove.xcore.nq)[sample]
  let sample = sample + 1
end
let fast_now = vecmax(v(xgrove.fast))
if fast_now > $fast_v
  set fast_v = "$&fast_now"
end

* every 5 C for the log
let index = 0
while index < 106
  let reading = vref_temp[index]
  let celsius = index - 20
  echo "temp $&celsius C: vref $&reading V"
  let index = index + 5
end

setplot const
let vref_max = vecmax(vref_temp)
let vref_min = vecmin(vref_temp)
let vref_mean = mean(vref_temp)
let tc = (vref_max - vref_min) / (vref_mean * 105) * 1e6

* end-point slopes of the output and of the PTAT voltage across R1
let slope = (vref_temp[105] - vref_temp[0]) / (vref_mean * 105) * 1e6
let ptat_slope = (ptat[105] - ptat[0]) / 105 * 1e6

echo "trim_code = $&trim_code"
echo "vref_27 = $&vref_27"
echo "tc_ppm = $&tc"
echo "slope_ppm = $&slope"
echo "ptat_uv_per_c = $&ptat_slope"
echo "fast_sweep_v = $fast_v"
.endc
.end
