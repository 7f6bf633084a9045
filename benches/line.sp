Wakrel DC line rejection at full load
.param iload=0.005
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* ramp to the low end, hold, move slowly to the high end and hold again
Vsource source 0 PWL(0 0 10u 3.15 90u 3.15 130u 3.6 230u 3.6)
Rsource source source_l 1
Lsource source_l vin 1n

* regulator enabled, at trim code 00000
Xldo vin vout 0 en pgood 0 0 0 0 0 wakrel_ldo
Ven en 0 1.8
Xpgood_load pgood 0 wakrel_bench_pgood_load
Xload vout 0 wakrel_bench_load iload={iload}
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

.control
* Both ends are settled states of one transient, because a DC sweep can land the
* bandgap in a false operating point that the ramp never reaches.
tran 20n 230u 0 100n
meas tran vin_low avg v(vin) from=80u to=90u
meas tran vout_low avg v(vout) from=80u to=90u
meas tran vin_high avg v(vin) from=220u to=230u
meas tran vout_high avg v(vout) from=220u to=230u
meas tran vout_min min v(vout) from=80u to=230u
meas tran vout_max max v(vout) from=80u to=230u
meas tran unit_a max i(v.xprobe.vprobe) from=80u to=230u
let unit_ua = -1e6 * unit_a

if unit_ua < 0.5
  echo "dead: stabilizer unit current $&unit_ua uA"
else
  if vout_min < 1.71 or vout_max > 1.89
    echo "dead: vout $&vout_min to $&vout_max V, outside 1.71 to 1.89 V"
  else
    let vin_span = vin_high - vin_low
    let vout_span = vout_high - vout_low
    let rej_dc_db = 20 * log10(vin_span / abs(vout_span))
    let line_mv_per_v = 1000 * vout_span / vin_span
    echo "rej_dc_db = $&rej_dc_db"
    echo "line_mv_per_v = $&line_mv_per_v"
  end
end
.endc
.end
