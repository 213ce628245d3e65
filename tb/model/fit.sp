* GROVE model parameters: output over trim code, supply and temperature, clock held low

.option method=gear reltol=1e-4 itl1=1000 gminsteps=10 srcsteps=10 rshunt=1e12

* supply, clock, enable and trim code 8
* The clock's pulse starts at 2.5 us, so every DC analysis sees it low (phase p2).
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clock_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
rclock clock_src clk 1k
venable en 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xgrove vdd 0 en clk trim0 trim1 trim2 trim3 vref grove
cload vref 0 10p

.include ../inc/clock_breakpoints_seq_done.inc
.include ../inc/nodeset.inc
.include ../inc/seq_done.inc

.control
set num_threads=1
save v(vref) v(supply) v(xgrove.fast) v(xgrove.follow) v(xgrove.ok) i(vsupply)

* regulating state at 27 C
set temp = 27
op
.include ../inc/state_check.inc
let supply = v(supply)
let source = @vsupply[dc]
set supply = "$&supply"
set source = "$&source"
let fast_now = v(xgrove.fast)
set fast_worst = "$&fast_now"

* every trim code at 27 C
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
  let reading = v(vref)
  echo "code $code $&reading"
  let fast_now = v(xgrove.fast)
  if fast_now > $fast_worst
    set fast_worst = "$&fast_now"
  end
end
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $supply

* supply step of 60 mV towards the middle of the supply range
if $source < 1.23
  let stepped = $source + 0.06
else
  let stepped = $source - 0.06
end
alter vsupply dc = $&stepped
op
let reading = v(vref)
let reading_supply = v(supply)
echo "supply_step $&reading_supply $&reading"
alter vsupply dc = $source

* temperature, swept out of 27 C in 1 C steps because an op from scratch does
* not converge at the cold corner
option itl2=1000
dc temp 27 -20 -1
let sample = 0
while sample < 48
  let celsius = 27 - sample
  let reading = v(vref)[sample]
  echo "temp $&celsius $&reading"
  let sample = sample + 1
end
let fast_now = vecmax(v(xgrove.fast))
if fast_now > $fast_worst
  set fast_worst = "$&fast_now"
end
dc temp 27 85 1
let sample = 1
while sample < 59
  let celsius = 27 + sample
  let reading = v(vref)[sample]
  echo "temp $&celsius $&reading"
  let sample = sample + 1
end
let fast_now = vecmax(v(xgrove.fast))
if fast_now > $fast_worst
  set fast_worst = "$&fast_now"
end
echo "fast_sweep_v = $fast_worst"

* chopping at 27 C: the output over the last two of four periods
set temp = 27
tran 10n 20u 0 250n
let run_end = time[length(time) - 1]
if run_end lt 19.999e-6
  echo "no transient: the run stopped at $&run_end s"
  quit 1
end
meas tran ok_low min v(xgrove.ok) from=0 to=20u
meas tran fast_high max v(xgrove.fast) from=0 to=20u
echo "chop_ok_min_v = $&ok_low"
echo "chop_fast_max_v = $&fast_high"
linearize v(vref)
wrdata vref_chopped.txt v(vref)
.endc
.end
