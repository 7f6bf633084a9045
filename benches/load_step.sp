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
meas tran vout_before find v(vout) at=79u
meas tran unit_a find i(v.xprobe.vprobe) at=79u
meas tran vout_min_v min v(vout) from=80u to=180u
meas tran vout_max_v max v(vout) from=80u to=180u
let vout_v = v(vout)[length(time) - 1]
let unit_ua = -1e6 * unit_a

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
