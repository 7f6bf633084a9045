Wakrel core: reference start-up
.param vdd=3.3
.param tramp=1e-5
.csparam tramp={tramp}

Vsupply supply 0 pwl(0 0 {tramp} {vdd})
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
save vin vref ready xcore.xbgr.va xcore.xbgr.vb i(Eshunt_drain)
let tstop = tramp + 100u
let tmax = tstop/4000
tran $&tmax $&tstop 0 $&tmax
let balance = v(xcore.xbgr.va) - v(xcore.xbgr.vb)
let ishunt = -i(Eshunt_drain)

let vref_end = 0
let balance_end = 1
let ishunt_end = 0
let vin_end = 0
let ready_end = 0
let tsettled = tstop - 10u
meas tran vref_end avg v(vref) from=$&tsettled to=$&tstop
meas tran balance_end avg balance from=$&tsettled to=$&tstop
meas tran ishunt_end avg ishunt from=$&tsettled to=$&tstop
meas tran vin_end avg v(vin) from=$&tsettled to=$&tstop
meas tran ready_end avg v(ready) from=$&tsettled to=$&tstop

* first rise of ready through half the input once the input is past 1.5 V, because until its
* inverter has a threshold voltage of supply, ready sits near half the input through its wiring
let ready_margin = v(ready) - 0.5*v(vin)
let ready_time = -1
let powered = 0
meas tran powered when v(vin)=1.5 rise=1
meas tran ready_time when ready_margin=0 rise=1 td=$&powered

let balance_mv = 1000*balance_end
let ishunt_ua = 1e6*ishunt_end
if abs(balance_end) > 5m
  echo "dead: OTA inputs $&balance_mv mV apart, vref $&vref_end V"
else
  if ishunt_end < 0.1u
    echo "dead: shunt carries $&ishunt_ua uA, vref $&vref_end V"
  else
    if ready_end < 0.8*vin_end or ready_time < 0
      echo "dead: ready at $&ready_end V with the input at $&vin_end V"
    else
      * ready_us is negative where ready asserts before the ramp ends
      let vref_v = vref_end
      let vref_peak_v = vecmax(v(vref))
      let vref_ready_peak_v = vecmax(v(vref)*(time ge ready_time))
      let ready_us = 1e6*(ready_time - tramp)
      echo "vref_v = $&vref_v"
      echo "vref_peak_v = $&vref_peak_v"
      echo "vref_ready_peak_v = $&vref_ready_peak_v"
      echo "ready_us = $&ready_us"
      echo "balance_mv = $&balance_mv"
      echo "shunt_ua = $&ishunt_ua"
    end
  end
end
.endc
.end
