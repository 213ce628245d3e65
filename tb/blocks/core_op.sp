* grove_core alone: balanced operating point with vg driven through 1 Mohm, sequencer done
.param vdd=1.2
.option method=gear reltol=1e-4 itl1=1000 itl2=1000 rshunt=1e12

vsupply supply 0 {vdd}
rsupply supply vdd 10
venable en_n 0 0
vfast fast 0 0

* bias outputs into fixed levels near the amplifier's and buffer's bias diodes and the start-up replica
viamp iamp 0 0.45
vibuf ibuf 0 0.45
vsense sense 0 0.5

* vg source: the supply less vdrive, behind the amplifier's output resistance
vdrive drive supply 0
rdrive drive vg 1meg
bdiff diff 0 v = (v(vb) - v(va)) * 1000

xcore vdd 0 en_n vg va vb iamp ibuf sense t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 fast grove_core

.control
set num_threads=1

* A closed loop around the extracted core does not converge from any start we tried, so vg is
* swept down from the supply, where every device is off and Newton starts easily, and the
* amplifier's balance point (vb = va) is found on the way. Below the diodes' turn-on vb - va
* approaches zero from below, so the last rising crossing is the regulating one.
dc vdrive 0 -0.9 -0.005
meas dc core_bal find i(vsupply) when v(diff)=0 rise=last
meas dc vg_bal find v(vg) when v(diff)=0 rise=last
meas dc va_bal find v(va) when v(diff)=0 rise=last
meas dc t15_bal find v(t15) when v(diff)=0 rise=last
let top = length(v(diff)) - 1
let diff_end = v(diff)[top]
let supply_end = v(vdd)[top]

* state: diodes on, core current and vg inside their ranges
let core_op = -core_bal * 1e6
echo "state: vg $&vg_bal V, va $&va_bal V, t15 $&t15_bal V, supply current $&core_op uA, vb - va at the sweep end $&diff_end mV"
let running = (va_bal gt 0.3) and (va_bal lt 0.8) and (core_op gt 2) and (core_op lt 16)
let inside = (vg_bal gt 0.2) and (vg_bal lt supply_end - 0.2) and (diff_end gt 0)
if running and inside
  echo "core_ua = $&core_op"
else
  echo "wrong state"
  quit 1
end
.endc
.end
