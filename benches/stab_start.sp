Wakrel core: stabilizer start-up
.param vdd=3.3
.param tramp=1e-5
.csparam tramp={tramp}

Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Rsupply supply supply_mid 1
Lsupply supply_mid vin 1n

Xcore vin 0 vref nbias ncas shunt shunt ready wakrel_core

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

* unit stabilizer current
Vunit unit 0 1.5
Xunit unit nbias ncas 0 unit_sink

.control
* The step follows the ramp, so a 100 ms ramp costs as many points as a 10 us one.
save v(vin) i(Vunit) v(xcore.xstab.start)
let tstop = tramp + 100u
let tmax = tstop/4000
tran $&tmax $&tstop 0 $&tmax
let iunit = -i(Vunit)

* the last 50 us, by vectors, since a slow ramp's long steps can leave meas without points
let settled = time ge tstop - 50u
let i_final = mean(iunit * settled) / mean(settled)

* a dead stabilizer prints a small current here, which fails the row
let i_ua = 1e6*i_final
echo "i_ua = $&i_ua"

* the start-up leg: its injector's gate during the ramp, and the input at which the unit
* current first reached 0.5 uA
let during = time le tramp
let start_peak_v = vecmax(v(xcore.xstab.start) * during)
let running = iunit ge 0.5u
let vin_on_v = vecmin(v(vin) + 10 * (1 - running))
if i_ua ge 0.5
  echo "start_peak_v = $&start_peak_v"
  echo "vin_on_v = $&vin_on_v"
end
.endc
.end
