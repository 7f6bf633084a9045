Wakrel load step, 0 to 5 mA and back, each step in its own window
.param edge=1e-6 ripple_pp=0
.param t_rise=80u t_release=140u t_stop=200u
.csparam edge={edge}
.csparam t_rise={t_rise}
.csparam t_release={t_release}
.csparam t_stop={t_stop}
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* ramp, then the 1 MHz ripple from 60 us as in the ripple bench, through the source impedance
Vsource source 0 PWL(0 0 10u {vdd})
Vripple source_r source SIN(0 {ripple_pp / 2} 1e6 60u)
Rsource source_r source_l 1
Lsource source_l vin 1n

* regulator enabled, at trim code 00000
Xldo vin vout 0 en pgood 0 0 0 0 0 wakrel_ldo
Ven en 0 1.8
Xpgood_load pgood 0 wakrel_bench_pgood_load
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

* the load's own reference stays at zero, and a bench PWL beside it steps the sink
Xload vout 0 wakrel_bench_load iload=0
Istep xload.ref_supply xload.ref_top PWL(0 0 {t_rise} 0 {t_rise + edge} 5m {t_release} 5m {t_release + edge} 0)

.control
* the step follows the edge, so that a 100 ns edge gets at least 20 points
let step_max = edge / 20
if step_max > 50e-9
  let step_max = 50e-9
end
let step_print = step_max / 2
save v(vout) v(pgood) i(v.xprobe.vprobe)
tran $&step_print $&t_stop 0 $&step_max

* working state over the 4 us ahead of each step
let before_rise = (time ge t_rise - 4e-6) * (time lt t_rise)
let before_release = (time ge t_release - 4e-6) * (time lt t_release)
let unit_rise_ua = -1e6 * mean(i(v.xprobe.vprobe) * before_rise) / mean(before_rise)
let unit_release_ua = -1e6 * mean(i(v.xprobe.vprobe) * before_release) / mean(before_release)
let rise_low = vecmin(v(vout) + 10 * (1 - before_rise))
let rise_high = vecmax(v(vout) * before_rise)
let release_low = vecmin(v(vout) + 10 * (1 - before_release))
let release_high = vecmax(v(vout) * before_release)

* step windows; vectors rather than meas, since a failed meas keeps its old value
let after_rise = (time ge t_rise) * (time lt t_release)
let after_release = time ge t_release
let rise_min_v = vecmin(v(vout) + 10 * (1 - after_rise))
let release_max_v = vecmax(v(vout) * after_release)
let release_min_v = vecmin(v(vout) + 10 * (1 - after_release))
let vout_v = v(vout)[length(time) - 1]

* pgood from 4 us before the rise to the end, through both steps and the ripple when it is on
let watched = time ge t_rise - 4e-6
let pgood_min_v = vecmin(v(pgood) + 10 * (1 - watched))

* ringing: peak-to-peak from 2 to 10 us after the release edge, where a damped loop has
* little left and a burst of pulses still swings
let ring = (time ge t_release + edge + 2e-6) * (time le t_release + edge + 10e-6)
let release_ring_mv = 1000 * (vecmax(v(vout) * ring) + vecmax(-v(vout) * ring - 10 * (1 - ring)))

if unit_rise_ua < 0.5
  echo "dead: stabilizer unit current $&unit_rise_ua uA before the rise"
else
  if rise_low < 1.71 or rise_high > 1.89
    echo "dead: vout $&rise_low to $&rise_high V before the rise, outside 1.71 to 1.89 V"
  else
    echo "rise_min_v = $&rise_min_v"
    echo "pgood_min_v = $&pgood_min_v"
  end
end

if unit_release_ua < 0.5
  echo "dead: stabilizer unit current $&unit_release_ua uA before the release"
else
  if release_low < 1.71 or release_high > 1.89
    echo "dead: vout $&release_low to $&release_high V before the release, outside 1.71 to 1.89 V"
  else
    echo "release_max_v = $&release_max_v"
    echo "release_min_v = $&release_min_v"
    echo "release_ring_mv = $&release_ring_mv"
    echo "vout_v = $&vout_v"
  end
end
.endc
.end
