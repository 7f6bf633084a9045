Wakrel brown-out: the input dips after power-up and returns
.param iload=0.005 vdip=1.0 edge=1e-6 dip_len=20u ripple_pp=0
.csparam edge={edge}
.csparam ripple_pp={ripple_pp}
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* power-up by a 10 us ramp, settle, then a dip of {dip_len} with edges of {edge}; the ripple,
* when there is any, runs from 60 us as in the ripple bench, so the dip's level is its mean
.param dip_start=80e-6
.csparam dip_start={dip_start}
.csparam dip_len={dip_len}
Vsource source 0 PWL(0 0 10u {vdd} {dip_start} {vdd} {dip_start + edge} {vdip}
+ {dip_start + edge + dip_len} {vdip} {dip_start + 2 * edge + dip_len} {vdd})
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
save v(vout) v(pgood) i(v.xprobe.vprobe)
let back = dip_start + 2 * edge + dip_len
let stop = back + 80u
let step = edge / 50
if step > 200n
  let step = 200n
end
if ripple_pp > 0 and step > 20n
  let step = 20n
end
tran $&step $&stop 0 $&step

* vectors rather than meas, since meas prints its result even in a dead state
let before = (time ge dip_start - 10u) * (time le dip_start)
let vout_before = mean(v(vout) * before) / mean(before)
let unit_before_ua = -1e6 * mean(i(v.xprobe.vprobe) * before) / mean(before)
let last = length(time) - 1
let vout_end_v = v(vout)[last]
let unit_ua = -1e6 * i(v.xprobe.vprobe)[last]
let during = time ge dip_start
let vout_peak_v = vecmax(v(vout) * during)
let vout_dip_min_v = vecmin(v(vout) + 10 * (1 - during))

* pgood from the dip's start
* It counts as not low above 30% of 1.8 V and as high above 70%, and the output's window ends at 90%
* of its level before the dip.
let pgood_before = vecmin(v(pgood) + 10 * (time lt dip_start - 1u) + 10 * (time gt dip_start))
let outside = during * (v(vout) lt 0.9 * vout_before) * (v(pgood) gt 0.54)
let points = length(time)
let spans = time[1, points - 1] - time[0, points - 2]
let pgood_out_us = 1e6 * mean(spans * outside[0, points - 2]) * (points - 1)
let pgood_low_last = vecmax(time * during * (v(pgood) lt 0.54))
let unsettled_last = vecmax(time * during * (abs(v(vout) - vout_end_v) gt 0.01 * vout_end_v))
let pgood_end = v(pgood)[last] gt 1.26

if unit_before_ua < 0.5 or vout_before < 1.71 or vout_before > 1.89
  echo "dead: before the dip, vout $&vout_before V and stabilizer unit current $&unit_before_ua uA"
else
  if unit_ua < 0.5
    echo "dead: stabilizer unit current $&unit_ua uA after the dip"
  else
    echo "vout_peak_v = $&vout_peak_v"
    echo "vout_dip_min_v = $&vout_dip_min_v"
    echo "vout_end_v = $&vout_end_v"
    echo "unit_ua = $&unit_ua"
  end
end

* pgood's figures are about the dip, so they stand whatever the state after it
if unit_before_ua ge 0.5 and vout_before ge 1.71 and vout_before le 1.89
  if pgood_before lt 1.26
    echo "pgood $&pgood_before V before the dip, not high"
  else
    echo "pgood_out_us = $&pgood_out_us"
    echo "pgood_end = $&pgood_end"
    if pgood_low_last gt 0
      let pgood_wait_us = 1e6 * (pgood_low_last - unsettled_last)
      echo "pgood_wait_us = $&pgood_wait_us"
    end
  end
end
.endc
.end
