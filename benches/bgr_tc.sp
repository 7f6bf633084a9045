Wakrel core: reference against temperature
.param vdd=3.3

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply supply_mid 1
Lsupply supply_mid vin 1n

Xcore vin 0 vref nbias ncas shunt shunt ready wakrel_core

.include benches/shunt_copy.spice

* error amplifier input filter
XRfilter vref filter 0 sky130_fd_pr__res_high_po W=1 L=303
XCfilter filter 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* unit sink as the other blocks draw it
.subckt unit_sink drain nbias ncas vss
XMC drain ncas mid vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMB mid nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ends unit_sink

* other blocks on the bias lines
Vrail rail 0 1.8
Xload1 rail nbias ncas 0 unit_sink
Xload2 rail nbias ncas 0 unit_sink
Xload3 rail nbias ncas 0 unit_sink
Xload4 rail nbias ncas 0 unit_sink
Xload5 rail nbias ncas 0 unit_sink
Xload6 rail nbias ncas 0 unit_sink
Xload7 rail nbias ncas 0 unit_sink
Xload8 rail nbias ncas 0 unit_sink
Xload9 rail nbias ncas 0 unit_sink
Xload10 rail nbias ncas 0 unit_sink

.control
save vref xcore.xbgr.va xcore.xbgr.vb i(Eshunt_drain)

* one ramped start for each temperature, since a DC sweep can land in the dead state
let vref_all = vector(31)
let k = 0
let dead = 0
foreach t 27 -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105
  option temp=$t
  tran 100n 100u 0 100n
  let balance = v(xcore.xbgr.va) - v(xcore.xbgr.vb)
  let ishunt = -i(Eshunt_drain)
  let vref_end = 0
  let balance_end = 1
  let ishunt_end = 0
  meas tran vref_end avg v(vref) from=90u to=100u
  meas tran balance_end avg balance from=90u to=100u
  meas tran ishunt_end avg ishunt from=90u to=100u
  if abs(balance_end) > 5m
    let balance_mv = 1000*balance_end
    echo "dead: OTA inputs $&balance_mv mV apart at $t C"
    let dead = 1
  end
  if ishunt_end < 0.1u
    let ishunt_ua = 1e6*ishunt_end
    echo "dead: shunt carries $&ishunt_ua uA at $t C"
    let dead = 1
  end
  let vref_all[k] = vref_end
  let k = k + 1
  destroy
end

if dead = 0
  let vref_max = maximum(vref_all)
  let vref_min = minimum(vref_all)
  let vref_mean = mean(vref_all)
  let tc_ppm = 1e6*(vref_max-vref_min)/(vref_mean*145)
  let vref_v = vref_all[0]
  echo "tc_ppm = $&tc_ppm"
  echo "vref_v = $&vref_v"
end
.endc
.end
