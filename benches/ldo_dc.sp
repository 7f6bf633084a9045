Wakrel output over load and input, DC
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* input through the source impedance
Vsource source 0 3.3
Rsource source source_l 1
Lsource source_l vin 1n

Xldo vin vout 0 wakrel_ldo
Xload vout 0 wakrel_bench_load iload=0
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

.control
* input inner, load outer; a dead state fails the rows by itself
* Both ends of each range are on the grid, and the 180 mismatch runs keep it coarse for CI time.
dc vsource 3.15 3.6 0.15 i.xload.iref 0 5m 1m
let vout_min_v = vecmin(v(vout))
let vout_max_v = vecmax(v(vout))
let unit_ua = -1e6 * vecmax(i(v.xprobe.vprobe))
let load_ma = -1e3 * vecmin(i(v.xload.vref_supply))
let offset_mv = 1e3 * vecmax(abs(v(xldo.fb) - v(xldo.vref)))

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
