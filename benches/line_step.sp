Wakrel line step: the input steps up and back down while the output is loaded
.param iload=0.005 ripple_pp=0 fast=0
* A 1 us step spans the whole input range, 3.15 to 3.6 V. A 100 ns step is 200 mV and starts from
* the corner's input, or from 3.4 V where that would take it above the range.
.param edge={fast > 0.5 ? 1e-7 : 1e-6}
.param span={fast > 0.5 ? 0.2 : 0.45}
.param vlow={min(vdd, 3.6 - span)}
.param t_up=80u t_down=120u t_stop=160u
.csparam edge={edge}
.csparam t_up={t_up}
.csparam t_down={t_down}
.csparam t_stop={t_stop}
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* ramp to the low level, then the 1 MHz ripple from 60 us, through the source impedance
Vsource source 0 PWL(0 0 10u {vlow} {t_up} {vlow} {t_up + edge} {vlow + span}
+ {t_down} {vlow + span} {t_down + edge} {vlow})
Vripple source_r source SIN(0 {ripple_pp / 2} 1e6 60u)
Rsource source_r source_l 1
Lsource source_l vin 1n

* regulator enabled, at trim code 00000
Xldo vin vout 0 en pgood 0 0 0 0 0 wakrel_ldo
Ven en 0 1.8
Xpgood_load pgood 0 wakrel_bench_pgood_load
Xload vout 0 wakrel_bench_load iload={iload}
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

.control
let step_max = edge / 20
if step_max > 20e-9
  let step_max = 20e-9
end
save v(vin) v(vout) i(v.xprobe.vprobe)
tran $&step_max $&t_stop 0 $&step_max

* working state over the 4 us ahead of the first step
let before = (time ge t_up - 4e-6) * (time lt t_up)
let unit_ua = -1e6 * mean(i(v.xprobe.vprobe) * before) / mean(before)
let before_low = vecmin(v(vout) + 10 * (1 - before))
let before_high = vecmax(v(vout) * before)

* both steps and what follows them
let after = time ge t_up
let vout_min_v = vecmin(v(vout) + 10 * (1 - after))
let vout_max_v = vecmax(v(vout) * after)
let vin_high_v = vecmax(v(vin) * after)
let vout_v = v(vout)[length(time) - 1]

if unit_ua < 0.5
  echo "dead: stabilizer unit current $&unit_ua uA before the step"
else
  if before_low < 1.71 or before_high > 1.89
    echo "dead: vout $&before_low to $&before_high V before the step, outside 1.71 to 1.89 V"
  else
    echo "vout_min_v = $&vout_min_v"
    echo "vout_max_v = $&vout_max_v"
    echo "vin_high_v = $&vin_high_v"
    echo "vout_v = $&vout_v"
  end
end
.endc
.end
