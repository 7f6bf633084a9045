Wakrel core: stabilizer current against input voltage
.param vdd=3.3

* input ramps to the 3.05 V trough, settles, then climbs slowly to 3.6 V
Vsupply supply 0 pwl(0 0 10u 3.05 40u 3.05 240u 3.6)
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
save v(vin) i(Vunit)
tran 100n 240u 0 100n
let iunit = -i(Vunit)

let i_low = 0
let i_high = 0
let i_mean = 1
let i_nominal = 0
meas tran i_low min iunit from=40u to=240u
meas tran i_high max iunit from=40u to=240u
meas tran i_mean avg iunit from=40u to=240u
meas tran i_nominal find iunit when v(vin)=3.3

if i_low >= 0.5e-6
  let i_change_pct = 100*(i_high-i_low)/i_mean
  let i_ua = 1e6*i_nominal
  echo "i_change_pct = $&i_change_pct"
  echo "i_ua = $&i_ua"
else
  let i_ua = 1e6*i_low
  echo "dead: stabilizer current $&i_ua uA"
end
.endc
.end
