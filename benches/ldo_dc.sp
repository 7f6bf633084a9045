Wakrel output over load and input, settled points of one transient
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* ramp to 3.15 V, then every load from 0 to 5 mA in 1 mA steps, and at each load the input through
* 3.15, 3.3, 3.45 and 3.6 V and back, each point held 20 us after a 1 us edge
Vsource source 0 PWL(0u 0 10u 3.15 70u 3.15 71u 3.15 90u 3.15 91u 3.3 110u 3.3 111u 3.45 130u 3.45
+ 131u 3.6 150u 3.6 151u 3.6 170u 3.6 171u 3.45 190u 3.45 191u 3.3 210u 3.3 211u 3.15 230u 3.15
+ 231u 3.15 250u 3.15 251u 3.3 270u 3.3 271u 3.45 290u 3.45 291u 3.6 310u 3.6 311u 3.6 330u 3.6
+ 331u 3.45 350u 3.45 351u 3.3 370u 3.3 371u 3.15 390u 3.15 391u 3.15 410u 3.15 411u 3.3 430u 3.3
+ 431u 3.45 450u 3.45 451u 3.6 470u 3.6 471u 3.6 490u 3.6 491u 3.45 510u 3.45 511u 3.3 530u 3.3
+ 531u 3.15)
Rsource source source_l 1
Lsource source_l vin 1n

* regulator enabled, at trim code 00000
Xldo vin vout 0 en pgood 0 0 0 0 0 wakrel_ldo
Ven en 0 1.8
Xpgood_load pgood 0 wakrel_bench_pgood_load
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

* the load's own reference stays at zero, and a bench PWL beside it steps the sink
Xload vout 0 wakrel_bench_load iload=0
Istep xload.ref_supply xload.ref_top PWL(0u 0 150u 0 151u 1m 230u 1m 231u 2m 310u 2m 311u 3m
+ 390u 3m 391u 4m 470u 4m 471u 5m)

.control
* A DC sweep no longer serves: the start-up hold and the bandgap's preset are latches with no
* unique operating point, so every DC point fell back on a short transient op and came out dead.
save v(vout) v(xldo.fb) v(xldo.xea.vfilt) i(v.xprobe.vprobe) i(v.xload.vref_supply)
tran 100n 550u 0 100n

* the last 2 us of each 20 us point
let since = time - 70u
let phase = since - 20u * floor(since / 20u)
let window = (time ge 70u) * (phase ge 18u)
let outside = 1 - window
let vout_min_v = vecmin(v(vout) + 10 * outside)
let vout_max_v = vecmax(v(vout) * window)
let unit_ua = 1e6 * vecmin(-i(v.xprobe.vprobe) + outside)
let load_ma = -1e3 * vecmin(i(v.xload.vref_supply) * window)
let offset_mv = 1e3 * vecmax(abs(v(xldo.fb) - v(xldo.xea.vfilt)) * window)

if unit_ua < 0.5 or load_ma < 4.99
  echo "dead: stabilizer unit current $&unit_ua uA, load reached $&load_ma mA"
else
  if vout_min_v < 1.71 or vout_max_v > 1.89
    echo "dead: vout $&vout_min_v to $&vout_max_v V, outside 1.71 to 1.89 V"
  else
    echo "vout_min_v = $&vout_min_v"
    echo "vout_max_v = $&vout_max_v"
    echo "ea_offset_mv = $&offset_mv"
  end
end
.endc
.end
