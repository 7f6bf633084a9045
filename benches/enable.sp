Wakrel enable: en after power-up, and en toggled during a ramp, a load step and at 10 kHz
.param iload=0 mode=0 ripple_pp=0
.csparam mode={mode}
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* mode 0: en rises at 100 us after a 10 us ramp and falls at 300 us
* mode 1: a 200 us ramp with en toggled on it, high for good from 150 us
* mode 2: en low for 50 us from just after each edge of a 0 to 5 mA step and its release
* mode 3: en at 10 kHz from 100 to 500 us, then high
* mode 4: en ramped from 0 to 1.8 V over 200 us from 100 us, and back from 400 us, for its thresholds
.param tramp={mode == 1 ? 200u : 10u}
Vsource source 0 PWL(0 0 {tramp} {vdd})
Vripple source_r source SIN(0 {ripple_pp / 2} 1e6 20u)
Rsource source_r source_l 1
Lsource source_l vin 1n

Ven0 en0 0 PWL(0 0 100u 0 100.01u 1.8 300u 1.8 300.01u 0)
Ven1 en1 0 PWL(0 1.8 40u 1.8 40.01u 0 70u 0 70.01u 1.8 120u 1.8 120.01u 0 150u 0 150.01u 1.8)
Ven2 en2 0 PWL(0 1.8 150.5u 1.8 150.51u 0 200u 0 200.01u 1.8 300.5u 1.8 300.51u 0 350u 0 350.01u 1.8)
Ven3 en3 0 PULSE(1.8 0 100u 10n 10n 50u 100u 4)
Ven4 en4 0 PWL(0 0 100u 0 300u 1.8 400u 1.8 600u 0)
* weights as parameters, since a B source with nested conditionals picked the wrong branch
.param w0={mode == 0 ? 1 : 0} w1={mode == 1 ? 1 : 0} w2={mode == 2 ? 1 : 0} w3={mode == 3 ? 1 : 0} w4={mode == 4 ? 1 : 0}
Ben en 0 V = {w0} * v(en0) + {w1} * v(en1) + {w2} * v(en2) + {w3} * v(en3) + {w4} * v(en4)

Xldo vin vout 0 en pgood 0 0 0 0 0 wakrel_ldo
Xpgood_load pgood 0 wakrel_bench_pgood_load
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

* the load's own reference carries iload, and in mode 2 a bench PWL beside it steps the sink
Xload vout 0 wakrel_bench_load iload={mode == 2 ? 0 : iload}
Istep xload.ref_supply xload.ref_top PWL(0 0 150u 0 151u {mode == 2 ? 5m : 0} 300u {mode == 2 ? 5m : 0} 301u 0)

.control
save v(vout) v(en) v(vin) v(pgood) v(xldo.xea.awake) i(v.xprobe.vprobe)
let stop = 700e-6
if mode = 0
  let stop = 650e-6
end
if mode = 4
  let stop = 650e-6
end
tran 50n $&stop 0 50n
let last = length(time) - 1

* working state at the end, with en high since 500 us or more
let late = time ge stop - 20e-6
let vout_end_v = mean(v(vout) * late) / mean(late)
let unit_ua = -1e6 * i(v.xprobe.vprobe)[last]
if mode = 0
  * the end of mode 0 is disabled, so its working state is the 20 us before en falls
  let late = (time ge 280e-6) * (time lt 300e-6)
  let vout_end_v = mean(v(vout) * late) / mean(late)
  let unit_ua = -1e6 * mean(i(v.xprobe.vprobe) * late) / mean(late)
end
if mode = 4
  let late = (time ge 380e-6) * (time lt 400e-6)
  let vout_end_v = mean(v(vout) * late) / mean(late)
  let unit_ua = -1e6 * mean(i(v.xprobe.vprobe) * late) / mean(late)
end
let vout_late_min = vecmin(v(vout) + 10 * (1 - late))
let vout_late_max = vecmax(v(vout) * late)

if unit_ua < 0.5
  echo "dead: stabilizer unit current $&unit_ua uA"
else
  if vout_late_min < 1.71 or vout_late_max > 1.89
    echo "dead: vout $&vout_late_min to $&vout_late_max V, outside 1.71 to 1.89 V"
  else
    let vout_peak_v = vecmax(v(vout))
    echo "vout_peak_v = $&vout_peak_v"
    echo "vout_end_v = $&vout_end_v"
    if mode = 0
      * disabled before en rises, settled within 1% after, discharged below 0.1 V after it falls
      let off_before = (time ge 20e-6) * (time lt 100e-6)
      let standby_vout_max_v = vecmax(v(vout) * off_before)
      let on_window = (time ge 100e-6) * (time lt 300e-6)
      let last_out = vecmax(time * on_window * (abs(v(vout) - vout_end_v) gt 0.01 * vout_end_v))
      let enable_settle_us = 1e6 * (last_out - 100e-6)
      let after_off = time ge 300e-6
      let discharged = after_off * (v(vout) lt 0.1)
      if vecmax(discharged) < 0.5
        echo "unfinished: vout does not fall below 0.1 V within 350 us of en falling"
      else
        let first_low = vecmin(time + 1 * (1 - discharged))
        let disable_us = 1e6 * (first_low - 300e-6)
        let unit_off_ua = -1e6 * i(v.xprobe.vprobe)[last]
        echo "standby_vout_max_v = $&standby_vout_max_v"
        echo "enable_settle_us = $&enable_settle_us"
        echo "disable_us = $&disable_us"
        echo "unit_off_ua = $&unit_off_ua"
        * pgood high (70% of 1.8 V) only after the output has settled, and low (30%) soon after en falls
        let pgood_high = on_window * (v(pgood) gt 1.26)
        let pgood_low = after_off * (v(pgood) lt 0.54)
        if vecmax(pgood_high) < 0.5 or vecmax(pgood_low) < 0.5
          echo "unfinished: pgood did not rise after en rose and fall after en fell"
        else
          let pgood_rise = vecmin(time + 1 * (1 - pgood_high))
          let pgood_fall = vecmin(time + 1 * (1 - pgood_low))
          let enable_pgood_wait_us = 1e6 * (pgood_rise - last_out)
          let disable_pgood_us = 1e6 * (pgood_fall - 300e-6)
          let standby_pgood_max_v = vecmax(v(pgood) * off_before)
          echo "enable_pgood_wait_us = $&enable_pgood_wait_us"
          echo "disable_pgood_us = $&disable_pgood_us"
          echo "standby_pgood_max_v = $&standby_pgood_max_v"
        end
      end
    end
    if mode = 4
      * en where the shifter's output crosses half the input, rising and then falling
      let half = v(xldo.xea.awake) - v(vin) / 2
      let up = (time ge 100e-6) * (time lt 350e-6) * (half gt 0)
      let down = (time ge 350e-6) * (half lt 0)
      if vecmax(up) < 0.5 or vecmax(down) < 0.5
        echo "unfinished: the shifter did not switch both ways"
      else
        let t_up = vecmin(time + 1 * (1 - up))
        let t_down = vecmin(time + 1 * (1 - down))
        let en_on_v = 1.8 * (t_up - 100e-6) / 200e-6
        let en_off_v = 1.8 * (600e-6 - t_down) / 200e-6
        echo "en_on_v = $&en_on_v"
        echo "en_off_v = $&en_off_v"
      end
    end
  end
end
.endc
.end
