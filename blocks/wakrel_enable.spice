* Wakrel enable input and core supply switch
.subckt wakrel_enable vin vss en pbias vcore sleep awake

* level shifter
* en pulls sense down against a weak latch that holds it at vin while disabled, so neither
* state draws current from the input. Once enabled, the latch is off and a 1/8 unit pull-up
* from pbias takes its place, so sense rises when en falls and the bias it comes from then
* goes away. Csense lifts sense with the input on a ramp, so that a part powered up with en low
* stays disabled.
XMen sense en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMen_latch sense awake vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMen_release sense pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCsense sense vin sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xawake awake sense vin vss wakrel_inverter
Xsleep sleep awake vin vss wakrel_inverter

* core supply switch
* Off, the stabilizer and bandgap get no supply, so every bias line of the regulator falls
* with them. On, it drops about 4 mV at the core's 30 uA, and the core's current is the
* stabilized one, so the ripple reaches the core as before.
XMheader vcore sleep vin vin sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
.ends wakrel_enable
