Wakrel regulator loop gain at the pass-device gate
.param iload=0.005
.include benches/load.spice

* input through the source impedance
Vsource source 0 {vdd}
Rsource source source_l 1
Lsource source_l vin 1n

* wakrel_ldo wired by hand, enabled at trim code 00000, with Tian's probe between the amplifier and the pass gate
Xcore vcore 0 vref nbias ncas ota ota ready wakrel_core
Xea vin 0 nbias ncas vref ready fb gate_ea comp sense copy_top en vcore vout pgood 0 0 0 0 0
+ sel0 sel1 sel2 sel3 sel4 seln0 seln1 seln2 seln3 seln4 wakrel_ea
Ven en 0 1.8
Vprobe gate gate_ea dc 0 ac 0
Iprobe 0 gate_ea dc 0 ac 0
Xpass vin 0 gate vout fb comp sense copy_top sel0 sel1 sel2 sel3 sel4 seln0 seln1 seln2 seln3 seln4 wakrel_pass
Xload vout 0 wakrel_bench_load iload={iload}
Xpgood_load pgood 0 wakrel_bench_pgood_load
Xprobe nbias ncas 0 wakrel_bench_unit_probe

.control
* The start-up hold's latch defeats Newton, gmin and source stepping, so the operating point comes
* from ngspice's transient op. Its default 10 us leaves the soft start unsettled, so it runs 200 us.
optran 1 1 1 100n 200u 0

* operating point kept in variables, since each analysis opens a new plot
op
let vout_op = v(vout)
let unit_ua = -1e6 * i(v.xprobe.vprobe)
set vout_op = "$&vout_op"
set unit_ua = "$&unit_ua"

* voltage injection, then current injection
alter vprobe ac = 1
ac dec 40 1 1e9
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1e9

* Tian's loop gain from the two runs
let tv = -ac1.v(gate_ea) / ac1.v(gate)
let iy = -ac2.i(vprobe)
let ti = (1 - iy) / iy
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_deg = loop_deg[0]

let ugf_hz = -1
let phase_ugf = 0
let f180 = -1
let gain_180 = 0
meas ac ugf_hz when loop_db=0 cross=1
meas ac phase_ugf find loop_deg when loop_db=0 cross=1
meas ac f180 when loop_deg=-180 cross=1
meas ac gain_180 find loop_db when loop_deg=-180 cross=1
let pm_deg = 180 + phase_ugf
let gm_db = -gain_180
let vout_op = $vout_op
let unit_ua = $unit_ua

if unit_ua < 0.5
  echo "dead: stabilizer unit current $&unit_ua uA"
else
  if vout_op < 1.71 or vout_op > 1.89
    echo "dead: vout $&vout_op V outside 1.71 to 1.89 V"
  else
    if ugf_hz < 0 or dc_deg < -95 or dc_deg > 10
      echo "dead: no crossover, or loop gain not inverting at low frequency ($&dc_deg deg)"
    else
      echo "pm_deg = $&pm_deg"
      echo "ugf_hz = $&ugf_hz"
      if f180 > 0
        echo "gm_db = $&gm_db"
      end
      echo "vout_v = $&vout_op"
    end
  end
end
.endc
.end
