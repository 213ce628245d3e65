* GROVE trim: output at all 16 trim codes, clock held low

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
save v(vref) v(supply) v(xgrove.fast) v(xgrove.ok) i(vsupply)

* The whole-chip operating point converges from scratch only near 27 C, so
* every code is solved at 27 C and carried to the run's temperature by a DC
* temperature sweep in steps of at most 5 C. Its last point is the reading.
* A DC sweep gets itl2 Newton iterations for its first point, not itl1.
option itl2=1000
let temp_steps = ceil(abs($temp - 27) / 5)
if temp_steps < 1
  let temp_steps = 1
end
let temp_step = ($temp - 27) / temp_steps
if temp_step = 0
  let temp_step = 1
end
set temp_step = "$&temp_step"
let supply = @vsupply[dc]
set supply = "$&supply"

* Readings go to the constants plot because every sweep opens a new plot.
setplot const
let vref_code = vector(16)
let fast_code = vector(16)
let core_code = vector(16)
let ok_code = vector(16)

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = floor($code / 1) - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  alter vtrim0 dc = $supply * bit0
  alter vtrim1 dc = $supply * bit1
  alter vtrim2 dc = $supply * bit2
  alter vtrim3 dc = $supply * bit3
  dc temp 27 $temp $temp_step

* A one-point sweep (a run at 27 C) gives scalars, which cannot be indexed.
  if length(v(vref)) > 1
    let last = length(v(vref)) - 1
    let reading = v(vref)[last]
    let fast_now = v(xgrove.fast)[last]
    let core_now = -i(vsupply)[last] * 1e6
    let ok_now = v(xgrove.ok)[last]
  else
    let reading = v(vref)
    let fast_now = v(xgrove.fast)
    let core_now = -i(vsupply) * 1e6
    let ok_now = v(xgrove.ok)
  end
  let index = $code
  let vref_code[index] = reading
  let fast_code[index] = fast_now
  let core_code[index] = core_now
  let ok_code[index] = ok_now
  echo "code $code: vref $&reading V"
end

* range and steps against code 8
setplot const
let middle = vref_code[8]
let trim_low = (vref_code[0] - middle) / middle * 100
let trim_high = (vref_code[15] - middle) / middle * 100
let step = (vref_code[1] - vref_code[0]) / middle * 100
let step_min = step
let step_max = step
let out_of_order = 0
let index = 0
while index < 15
  let step = (vref_code[index + 1] - vref_code[index]) / middle * 100
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  if step <= 0
    let out_of_order = out_of_order + 1
  end
  let index = index + 1
end

* state reached at the mid code: regulating, filter bypass off
let fast_v = vecmax(fast_code)
let core_ua = core_code[8]
let vref_mid = vref_code[8]
let ok_min = vecmin(ok_code)
if (vref_mid gt 0.55) and (vref_mid lt 0.65) and (core_ua gt 4) and (core_ua lt 16) and (fast_v lt 0.1) and (ok_min gt $supply / 2)
  echo "fast_v = $&fast_v"
  echo "core_ua = $&core_ua"
else
  echo "wrong state: vref $&vref_mid V at code 8, supply current $&core_ua uA, fast up to $&fast_v V, ok down to $&ok_min V"
  quit 1
end

echo "trim_low_pct = $&trim_low"
echo "trim_high_pct = $&trim_high"
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
echo "out_of_order = $&out_of_order"
.endc
.end
