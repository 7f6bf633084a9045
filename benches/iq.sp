Wakrel quiescent current, no load
.include blocks/wakrel_ldo.spice
.include benches/load.spice

Vsource source 0 PWL(0 0 10u {vdd})
Rsource source source_l 1
Lsource source_l vin 1n

* regulator enabled, at trim code 00000
Xldo vin vout 0 en pgood 0 0 0 0 0 wakrel_ldo
Ven en 0 1.8
Xpgood_load pgood 0 wakrel_bench_pgood_load
Xload vout 0 wakrel_bench_load iload=0
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

.control
* the probe's own 2 uA comes from a bench source, so i(vsource) is the regulator's alone
tran 50n 400u 0 200n

* A uniform grid, so a window's mean is a time average. The current still drifts by several
* microamperes 150 us after the ramp, so the figure comes only from two late windows that agree.
linearize i(vsource) v(vout) i(v.xprobe.vprobe)
let unit_ua = -1e6 * i(v.xprobe.vprobe)[length(time) - 1]
let early = (time ge 300e-6) * (time lt 350e-6)
let late = time ge 350e-6
let iq_early_ua = -1e6 * mean(i(vsource) * early) / mean(early)
let iq_ua = -1e6 * mean(i(vsource) * late) / mean(late)
let drift_ua = abs(iq_ua - iq_early_ua)
let vout_low = vecmin(v(vout) + 10 * (1 - late))
let vout_high = vecmax(v(vout) * late)

if unit_ua < 0.5
  echo "dead: stabilizer unit current $&unit_ua uA"
else
  if vout_low < 1.71 or vout_high > 1.89
    echo "dead: vout $&vout_low to $&vout_high V, outside 1.71 to 1.89 V"
  else
    if drift_ua > 0.5
      echo "unsettled: $&iq_early_ua uA from 300 to 350 us and $&iq_ua uA from 350 to 400 us"
    else
      echo "iq_ua = $&iq_ua"
      echo "iq_drift_ua = $&drift_ua"
    end
  end
end
.endc
.end
