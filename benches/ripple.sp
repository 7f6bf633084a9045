Wakrel rejection of a 1 MHz input ripple
.param iload=0.005 ripple_pp=0.2
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* ramp, settle, then a sine from 60 us; rejection is taken at the input pin, behind 1 Ohm and 1 nH
Vsource source 0 PWL(0 0 10u {vdd})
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
* ten cycles for the loop to settle on the sine, then ten whole cycles measured
foreach amplitude 0.05 0.2
  alterparam ripple_pp = $amplitude
  reset
  tran 2n 80u 70u 5n
  let unit_ua = -1e6 * mean(i(v.xprobe.vprobe))
  if unit_ua < 0.5
    echo "dead: stabilizer unit current $&unit_ua uA at $amplitude V pp"
  else
    if $amplitude = 0.05
      wrdata ripple_50mv.dat v(vin) v(vout)
    else
      wrdata ripple_200mv.dat v(vin) v(vout)
    end
  end
end
.endc
.end
