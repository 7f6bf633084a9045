Wakrel load step, 0 to 5 mA and back
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* input through the source impedance
Vsource source 0 PWL(0 0 10u {vdd})
Rsource source source_l 1
Lsource source_l vin 1n

Xldo vin vout 0 wakrel_ldo
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

* the load's own reference stays at zero, and a bench PWL beside it steps the sink
Xload vout 0 wakrel_bench_load iload=0
Istep xload.ref_supply xload.ref_top PWL(0 0 80u 0 81u 5m 130u 5m 131u 0)

.control
tran 20n 180u 0 50n

* vectors rather than meas, since meas prints its result even in a dead state
let before = (time ge 75e-6) * (time le 79e-6)
let vout_before = mean(v(vout) * before) / mean(before)
let unit_ua = -1e6 * mean(i(v.xprobe.vprobe) * before) / mean(before)
let steps = time ge 80e-6
let vout_min_v = vecmin(v(vout) + 10 * (1 - steps))
let vout_max_v = vecmax(v(vout) * steps)
let vout_v = v(vout)[length(time) - 1]

if unit_ua < 0.5
  echo "dead: stabilizer unit current $&unit_ua uA"
else
  if vout_before < 1.71 or vout_before > 1.89
    echo "dead: vout $&vout_before V before the step, outside 1.71 to 1.89 V"
  else
    echo "vout_min_v = $&vout_min_v"
    echo "vout_max_v = $&vout_max_v"
    echo "vout_v = $&vout_v"
  end
end
.endc
.end
