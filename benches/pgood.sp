Wakrel power-good thresholds and delays
.param iload=0
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* power-up by a 10 us ramp through the source impedance
Vsource source 0 PWL(0 0 10u {vdd})
Rsource source source_l 1
Lsource source_l vin 1n

* regulator enabled, at trim code 00000
Xldo vin vout 0 en pgood 0 0 0 0 0 wakrel_ldo
Ven en 0 1.8
Xpgood_load pgood 0 wakrel_bench_pgood_load
Xload vout 0 wakrel_bench_load iload={iload}
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

* output forced through 1 Ohm from 130 us
* The forcing voltage starts above any regulated output, falls at 2 mV/us to 1.55 V and climbs
* back, then steps down and up in 200 ns for the delays. Below regulation the pass device is
* overdriven, so the divider and the comparator see the forced output itself.
Vforce_on force_on 0 PWL(0 0 130u 0 131u 1)
Vforce force 0 PWL(0 1.9 135u 1.9 310u 1.55 320u 1.55 495u 1.9 520u 1.9 520.2u 1.45 540u 1.45 540.2u 1.9)
Bforce vout 0 I = v(force_on) * (v(vout) - v(force))

.control
save v(vout) v(pgood) v(xldo.xea.xpgood.side_fb) v(xldo.xea.xpgood.side_trip) i(v.xprobe.vprobe)
tran 20n 620u 0 100n

* working state before the forcing, with pgood up and the comparator on the good side
let settled = (time ge 110e-6) * (time le 130e-6)
let vreg = mean(v(vout) * settled) / mean(settled)
let vout_low = vecmin(v(vout) + 10 * (1 - settled))
let vout_high = vecmax(v(vout) * settled)
let unit_ua = -1e6 * mean(i(v.xprobe.vprobe) * settled) / mean(settled)
let pgood_low = vecmin(v(pgood) + 10 * (1 - settled))
let decision = v(xldo.xea.xpgood.side_trip) - v(xldo.xea.xpgood.side_fb)
let decision_low = vecmin(decision + 10 * (1 - settled))

* thresholds where the comparator's latch flips on each ramp, inside the forced window of 1.55 to
* 1.9 V; pgood itself rises 28 to 38 us after its comparator, which the ramp would add to the threshold
let down = (time ge 135e-6) * (time le 320e-6)
let up = (time ge 320e-6) * (time le 520e-6)
let t_fall = vecmin(time + 1 * (1 - down * (decision lt 0)))
let t_rise = vecmin(time + 1 * (1 - up * (decision gt 0)))

* pgood on the steps, from the output crossing 90% of vreg either way
let step_down = (time ge 520e-6) * (time le 540e-6)
let step_up = time ge 540e-6
let t_lost = vecmin(time + 1 * (1 - step_down * (v(vout) lt 0.9 * vreg)))
let t_low = vecmin(time + 1 * (1 - step_down * (v(pgood) lt 0.5 * v(vout))))
let t_back = vecmin(time + 1 * (1 - step_up * (v(vout) gt 0.9 * vreg)))
let t_high = vecmin(time + 1 * (1 - step_up * (v(pgood) gt 0.5 * v(vout))))

if unit_ua < 0.5
  echo "dead: stabilizer unit current $&unit_ua uA"
else
  if vout_low < 1.71 or vout_high > 1.89
    echo "dead: vout $&vout_low to $&vout_high V before the forcing, outside 1.71 to 1.89 V"
  else
    if pgood_low < 1.26 or decision_low < 0
      echo "dead: pgood $&pgood_low V or the comparator not on the good side before the forcing"
    else
      if t_fall > 1 or t_rise > 1
        echo "no threshold inside the forced window of 1.55 to 1.9 V"
      else
        meas tran fall_v find v(vout) at=$&t_fall
        meas tran rise_v find v(vout) at=$&t_rise
        let fall_pct = 100 * fall_v / vreg
        let rise_pct = 100 * rise_v / vreg
        let hysteresis_pct = rise_pct - fall_pct
        echo "vout_v = $&vreg"
        echo "fall_v = $&fall_v"
        echo "rise_v = $&rise_v"
        echo "fall_pct = $&fall_pct"
        echo "rise_pct = $&rise_pct"
        echo "hysteresis_pct = $&hysteresis_pct"
      end
      if t_lost > 1 or t_low > 1 or t_back > 1 or t_high > 1
        echo "no pgood edge on the steps"
      else
        let fall_us = 1e6 * (t_low - t_lost)
        let rise_us = 1e6 * (t_high - t_back)
        echo "fall_us = $&fall_us"
        echo "rise_us = $&rise_us"
      end
    end
  end
end
.endc
.end
