Wakrel start-up hold: release threshold against the amplifier's headroom
.param tramp=1e-3
.csparam tramp={tramp}
.include blocks/wakrel_ldo.spice
.include benches/load.spice

* a slow ramp, so the release threshold is read off the input directly
Vsource source 0 PWL(0 0 {tramp} {vdd})
Rsource source source_l 1
Lsource source_l vin 1n

* regulator enabled, at trim code 00000
Xldo vin vout 0 en pgood 0 0 0 0 0 wakrel_ldo
Ven en 0 1.8
Xpgood_load pgood 0 wakrel_bench_pgood_load
Xload vout 0 wakrel_bench_load iload=0
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe

.control
save v(vin) v(vout) v(xldo.xea.enabled) v(xldo.xea.tail) i(v.xprobe.vprobe)
+ @m.xldo.xea.xmtail.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let stop = tramp + 60u
let step = tramp / 4000
tran $&step $&stop 0 $&step

* release: the last rise of enabled through half the input
let up = v(xldo.xea.enabled) gt 0.5 * v(vin)
let release_v = -1
let count = length(time)
let index = 1
while index < count
  if up[index] > 0.5 and up[index - 1] < 0.5
    let release_v = v(vin)[index]
  end
  let index = index + 1
end

* headroom need: the regulating tail plus its saturation voltage
let last = count - 1
let need_v = v(xldo.xea.tail)[last] + @m.xldo.xea.xmtail.msky130_fd_pr__pfet_g5v0d10v5[vdsat][last]
let margin_v = release_v - need_v
let vout_final = v(vout)[last]
let unit_ua = -1e6 * i(v.xprobe.vprobe)[last]

if unit_ua < 0.5
  echo "dead: stabilizer unit current $&unit_ua uA"
else
  if release_v < 0
    echo "dead: the hold never let go of gate"
  else
    if vout_final < 1.71 or vout_final > 1.89
      echo "dead: vout $&vout_final V outside 1.71 to 1.89 V"
    else
      echo "release_v = $&release_v"
      echo "need_v = $&need_v"
      echo "margin_v = $&margin_v"
    end
  end
end
.endc
.end
