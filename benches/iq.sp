Wakrel quiescent current, no load
.include blocks/wakrel_ldo.spice
.include benches/load.spice

Vsource source 0 PWL(0 0 10u {vdd})
Rsource source source_l 1
Lsource source_l vin 1n

Xldo vin vout 0 wakrel_ldo
Xload vout 0 wakrel_bench_load iload=0
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

.control
* the probe's own 2 uA comes from a bench source, so i(vsource) is the regulator's alone
tran 20n 150u 0 100n

* a uniform grid, so the mean over the last 10 us is a time average
linearize i(vsource) v(vout) i(v.xprobe.vprobe)
let unit_ua = -1e6 * i(v.xprobe.vprobe)[length(time) - 1]
let window = time ge 140e-6
let iq_ua = -1e6 * mean(i(vsource) * window) / mean(window)
let vout_low = vecmin(v(vout) + 10 * (1 - window))
let vout_high = vecmax(v(vout) * window)

if unit_ua < 0.5
  echo "dead: stabilizer unit current $&unit_ua uA"
else
  if vout_low < 1.71 or vout_high > 1.89
    echo "dead: vout $&vout_low to $&vout_high V, outside 1.71 to 1.89 V"
  else
    echo "iq_ua = $&iq_ua"
  end
end
.endc
.end
