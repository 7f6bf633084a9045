Wakrel load regulation and dropout
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* start from the settled state at 3.3 V and no load, step to 5 mA, then bring the input slowly
* down; every analysis starts from a transient op, since the latches defeat a plain one
Vsource source 0 dc 3.3 PWL(0 3.3 200u 3.3 700u 2.3)
Rsource source source_l 1
Lsource source_l vin 1n

* regulator enabled, at trim code 00000
Xldo vin vout 0 en pgood 0 0 0 0 0 wakrel_ldo
Ven en 0 1.8
Xpgood_load pgood 0 wakrel_bench_pgood_load
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

* The load's own reference stays at zero. A bench PWL beside it ramps the sink to 5 mA in the
* transient, and a DC source beside that sets the load of each operating point.
Xload vout 0 wakrel_bench_load iload=0
Istep xload.ref_supply xload.ref_top PWL(0 0 120u 0 125u 5m)
Ihold xload.ref_supply xload.ref_top dc 0
Iprobe 0 vout dc 0 ac 0

.control
* Load regulation from the closed loop's output impedance at 10 Hz, integrated over the load
* range. Two transient averages differ by tens of microvolts here, which is the simulator's
* resolution, so they cannot give it. The latches need the transient op, as in the loop bench.
optran 1 1 1 100n 200u 0
alter iprobe ac = 1
foreach load 0 20u 50u 100u 200u 500u 1m 2.5m 5m
  alter ihold dc = $load
  op
  let vout_here = v(vout)
  let unit_here = -1e6 * i(v.xprobe.vprobe)
  set vout_$load = "$&vout_here"
  set unit_$load = "$&unit_here"
  ac lin 1 10 10
  let zout_here = real(v(vout))
  set zout_$load = "$&zout_here"
end
alter ihold dc = 0
alter iprobe ac = 0

* dropout
save v(vin) v(vout) i(v.xprobe.vprobe)
tran 50n 700u 0 100n
meas tran vout_none avg v(vout) from=110u to=120u
meas tran vout_full avg v(vout) from=190u to=200u
meas tran unit_a max i(v.xprobe.vprobe) from=110u to=200u
let unit_ua = -1e6 * unit_a

* the input at which the output has fallen 1% below its regulated value at 5 mA
let vout_drop = 0.99 * vout_full
let t_drop = 0
meas tran t_drop when v(vout)=vout_drop fall=1 from=200u
meas tran vin_drop find v(vin) at=t_drop
meas tran vout_at_drop find v(vout) at=t_drop

* trapezoid over the operating points, in Ohm, which is mV/mA; the points crowd toward 0 mA, where
* the impedance falls by two to three decades within the first milliampere
let load_mv_per_ma = (0.5 * ($zout_0 + $zout_20u) * 0.02 + 0.5 * ($zout_20u + $zout_50u) * 0.03 + 0.5 * ($zout_50u + $zout_100u) * 0.05 + 0.5 * ($zout_100u + $zout_200u) * 0.1 + 0.5 * ($zout_200u + $zout_500u) * 0.3 + 0.5 * ($zout_500u + $zout_1m) * 0.5 + 0.5 * ($zout_1m + $zout_2.5m) * 1.5 + 0.5 * ($zout_2.5m + $zout_5m) * 2.5) / 5
let op_low = min(min(min($vout_0, $vout_20u), min($vout_50u, $vout_100u)), min(min($vout_200u, $vout_500u), min(min($vout_1m, $vout_2.5m), $vout_5m)))
let op_high = max(max(max($vout_0, $vout_20u), max($vout_50u, $vout_100u)), max(max($vout_200u, $vout_500u), max(max($vout_1m, $vout_2.5m), $vout_5m)))
let op_unit = min(min(min($unit_0, $unit_20u), min($unit_50u, $unit_100u)), min(min($unit_200u, $unit_500u), min(min($unit_1m, $unit_2.5m), $unit_5m)))
echo "output impedance at 10 Hz at 0, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2.5 and 5 mA: $zout_0 $zout_20u $zout_50u $zout_100u $zout_200u $zout_500u $zout_1m $zout_2.5m $zout_5m Ohm"
if unit_ua < 0.5 or op_unit < 0.5
  echo "dead: stabilizer unit current $&unit_ua uA in the transient, $&op_unit uA at the operating points"
else
  if op_low < 1.71 or op_high > 1.89
    echo "dead: vout $&op_low to $&op_high V at the operating points, outside 1.71 to 1.89 V"
  else
    echo "load_mv_per_ma = $&load_mv_per_ma"
  end
  if vout_none < 1.71 or vout_none > 1.89 or vout_full < 1.71 or vout_full > 1.89
    echo "dead: vout $&vout_none V at no load and $&vout_full V at 5 mA, outside 1.71 to 1.89 V"
  else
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
