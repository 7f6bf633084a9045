Wakrel standby current, en low after power-up
.include blocks/wakrel_ldo.spice
.include benches/load.spice

Vsource source 0 PWL(0 0 10u {vdd})
Rsource source source_l 1
Lsource source_l vin 1n

* enabled through power-up, then disabled at 150 us
Ven en 0 PWL(0 1.8 150u 1.8 150.01u 0)
Xldo vin vout 0 en pgood 0 0 0 0 0 wakrel_ldo
Xpgood_load pgood 0 wakrel_bench_pgood_load
Xload vout 0 wakrel_bench_load iload=0
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

.control
save i(vsource) v(vout) i(v.xprobe.vprobe)
tran 100n 800u 0 200n
linearize i(vsource) v(vout) i(v.xprobe.vprobe)

* enabled and regulating before en falls
let on = (time ge 130e-6) * (time lt 150e-6)
let unit_on_ua = -1e6 * mean(i(v.xprobe.vprobe) * on) / mean(on)
let vout_on_min = vecmin(v(vout) + 10 * (1 - on))
let vout_on_max = vecmax(v(vout) * on)

* disabled: the figure comes from the last 100 us, and the 100 us before it must agree
let early = (time ge 600e-6) * (time lt 700e-6)
let late = time ge 700e-6
let standby_early_ua = -1e6 * mean(i(vsource) * early) / mean(early)
let standby_ua = -1e6 * mean(i(vsource) * late) / mean(late)
let drift_ua = abs(standby_ua - standby_early_ua)
let vout_off_v = vecmax(v(vout) * late)

if unit_on_ua < 0.5
  echo "dead: stabilizer unit current $&unit_on_ua uA before en falls"
else
  if vout_on_min < 1.71 or vout_on_max > 1.89
    echo "dead: vout $&vout_on_min to $&vout_on_max V before en falls, outside 1.71 to 1.89 V"
  else
    if drift_ua > 0.05
      echo "unsettled: $&standby_early_ua uA from 600 to 700 us and $&standby_ua uA from 700 to 800 us"
    else
      echo "standby_ua = $&standby_ua"
      echo "standby_drift_ua = $&drift_ua"
      echo "vout_off_v = $&vout_off_v"
    end
  end
end
.endc
.end
