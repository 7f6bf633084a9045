Wakrel load regulation and dropout
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* power up at 3.3 V and settle at no load, step to 5 mA, then bring the input slowly down
Vsource source 0 PWL(0 0 10u 3.3 200u 3.3 700u 2.3)
Rsource source source_l 1
Lsource source_l vin 1n

Xldo vin vout 0 wakrel_ldo
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

* the load's own reference stays at zero, and a bench PWL beside it ramps the sink to 5 mA
Xload vout 0 wakrel_bench_load iload=0
Istep xload.ref_supply xload.ref_top PWL(0 0 120u 0 125u 5m)

.control
save v(vin) v(vout) i(v.xprobe.vprobe)
tran 50n 700u 0 100n
meas tran vout_none avg v(vout) from=110u to=120u
meas tran vout_full avg v(vout) from=190u to=200u
meas tran vin_full avg v(vin) from=190u to=200u
meas tran unit_a max i(v.xprobe.vprobe) from=110u to=200u
let unit_ua = -1e6 * unit_a

* dropout: the input at which the output has fallen 1% below its regulated value at 5 mA
let vout_drop = 0.99 * vout_full
let t_drop = 0
meas tran t_drop when v(vout)=vout_drop fall=1 from=200u
meas tran vin_drop find v(vin) at=t_drop
meas tran vout_at_drop find v(vout) at=t_drop

if unit_ua < 0.5
  echo "dead: stabilizer unit current $&unit_ua uA"
else
  if vout_none < 1.71 or vout_none > 1.89 or vout_full < 1.71 or vout_full > 1.89
    echo "dead: vout $&vout_none V at no load and $&vout_full V at 5 mA, outside 1.71 to 1.89 V"
  else
    let load_mv_per_ma = 1000 * abs(vout_none - vout_full) / 5
    echo "load_mv_per_ma = $&load_mv_per_ma"
    if t_drop > 200u
      let vin_min_v = vin_drop
      let dropout_v = vin_drop - vout_at_drop
      echo "vin_min_v = $&vin_min_v"
      echo "dropout_v = $&dropout_v"
    else
      echo "dead: the output never fell 1% while the input came down to 2.3 V"
    end
  end
end
.endc
.end
