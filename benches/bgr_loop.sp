Wakrel core: bandgap loop gain
.param vdd=3.3

Vsupply supply 0 {vdd}
Rsupply supply supply_mid 1
Lsupply supply_mid vin 1n

Xcore vin 0 vref nbias ncas ota shunt ready wakrel_core

* loop probe between the OTA output and the shunt gate
Vprobe shunt ota dc 0 ac 0
Iprobe 0 ota dc 0 ac 0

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

* unit stabilizer current
Vunit unit 0 1.5
Xunit unit nbias ncas 0 unit_sink

* guesses only, so that the operating point leaves the zero-current state
.nodeset v(nbias)=1.0 v(ncas)=1.35 v(vref)=1.2 v(ota)=0.9

.control
save all i(Eshunt_drain)
op
let iunit = -i(Vunit)
let balance = v(xcore.xbgr.va) - v(xcore.xbgr.vb)
let ishunt = -i(Eshunt_drain)
let iunit_ua = 1e6*iunit
let balance_mv = 1000*balance
let ishunt_ua = 1e6*ishunt
let alive = 1
if iunit < 0.5u
  echo "dead: stabilizer current $&iunit_ua uA"
  let alive = 0
end
if abs(balance) > 5m
  echo "dead: OTA inputs $&balance_mv mV apart"
  let alive = 0
end
if ishunt < 0.1u
  echo "dead: shunt carries $&ishunt_ua uA"
  let alive = 0
end

* Tian's method, voltage then current injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 100meg
let tv = -ac1.v(ota)/ac1.v(shunt)
let icurrent = -ac2.i(vprobe)
let ti = (1-icurrent)/icurrent
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* a failed meas keeps the old value, so start from one that no crossing can have
let crossing = -1
meas ac crossing when loop_db=0 fall=1
let crossing_phase = 0
if crossing > 0
  meas ac crossing_phase find loop_phase at=$&crossing
end
let low_gain = loop_db[0]

setplot op1
if alive = 1
  if ac2.low_gain <= 0
    echo "dead: loop gain below 1 at DC"
  else
    if ac2.crossing < 0
      echo "dead: loop gain never falls through 0 dB below 100 MHz"
    else
      let pm_deg = 180 + ac2.crossing_phase
      let ugf_hz = ac2.crossing
      let dc_gain_db = ac2.low_gain
      echo "pm_deg = $&pm_deg"
      echo "ugf_hz = $&ugf_hz"
      echo "dc_gain_db = $&dc_gain_db"
    end
  end
end
.endc
.end
