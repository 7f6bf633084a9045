Wakrel start-up from an input ramp
.param iload=0.005 tramp=1e-5
.csparam tramp={tramp}
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* input through the source impedance
Vsource source 0 PWL(0 0 {tramp} {vdd})
Rsource source source_l 1
Lsource source_l vin 1n

* regulator enabled, at trim code 00000
Xldo vin vout 0 en pgood 0 0 0 0 0 wakrel_ldo
Ven en 0 1.8
Xpgood_load pgood 0 wakrel_bench_pgood_load
Xload vout 0 wakrel_bench_load iload={iload}
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

.control
* The step follows the ramp, so a 10 ms ramp costs about as many points as a 10 us one.
save v(vin) v(vout) v(xldo.vref) v(pgood) i(v.xprobe.vprobe)
let ramp_end = tramp
let stop = ramp_end + 70e-6
let step = tramp / 2000
if step < 50n
  let step = 50n
end
tran $&step $&stop 0 $&step
wrdata startup.dat v(vin) v(vout) v(xldo.vref)

* working state at the end of the run
let last = length(time) - 1
let vout_final = v(vout)[last]
let unit_ua = -1e6 * i(v.xprobe.vprobe)[last]

if unit_ua < 0.5
  echo "dead: stabilizer unit current $&unit_ua uA"
else
  if vout_final < 1.71 or vout_final > 1.89
    echo "dead: vout $&vout_final V outside 1.71 to 1.89 V"
  else
    * vectors rather than meas, since meas prints its result even in a dead state
    let vout_peak_v = vecmax(v(vout))
    let vout_ramp_min_v = vecmin(v(vout) + 10 * (time gt ramp_end))
    let last_out = vecmax(time * (abs(v(vout) - vout_final) gt 0.01 * vout_final))
    let settle_us = 1e6 * (last_out - ramp_end)
    if settle_us < 0
      let settle_us = 0
    end
    echo "vout_v = $&vout_final"
    echo "settle_us = $&settle_us"
    echo "vout_peak_v = $&vout_peak_v"
    echo "vout_ramp_min_v = $&vout_ramp_min_v"
    echo "unit_ua = $&unit_ua"

    * pgood counts as not low above 30% of 1.8 V and as high above 70%
    let t_pgood = vecmin(time + 1 * (v(pgood) le 0.54))
    let pgood_end = v(pgood)[last] gt 1.26
    echo "pgood_end = $&pgood_end"
    if t_pgood gt stop
      echo "pgood never rose"
    else
      let pgood_wait_us = 1e6 * (t_pgood - last_out)
      echo "pgood_wait_us = $&pgood_wait_us"
    end
  end
end
.endc
.end
