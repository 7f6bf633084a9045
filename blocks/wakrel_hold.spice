* Wakrel start-up hold of the error amplifier
.include wakrel_unit.spice
.subckt wakrel_hold vin vss nbias ncas pbias vref ready awake enabled held

* headroom replica
* The amplifier's tail and one input device against vref, at four times the real pair's current
* density, so room rises only once the real tail is out of triode, with 40 to 100 mV to spare
* over the corners and mismatch.
XMroom_tail1 room_tail pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMroom_tail2 room_tail pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMroom_input room vref room_tail room_tail sky130_fd_pr__pfet_g5v0d10v5 W=6 L=8 as=1.74 ad=1.74 ps=12.58 pd=12.58
Xroom_sink room nbias ncas vss wakrel_unit_sink

* release latch
* held falls once room and ready are both high, and enabled then keeps it low until room falls.
* The latch stops the release from chattering when the filter's first charge pulls on vref.
* The load is one unit of the pbias line, and each W=2 L=1 device of the stack sinks many
* times that, so held swings to within a few millivolts of vss.
XMheld_load held pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMheld_room held room both vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMheld_ready both ready foot vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMheld_latch both enabled foot vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* disabled
* held goes to vin and the stack is cut, so the hold engages at once and draws nothing
XMheld_awake foot awake vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMheld_asleep held awake vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output stage
* An inverter rather than a unit sink, so that enabled is low whenever held is high, also on a
* fast ramp before the stabilizer runs. Cheld lifts held with the input on such a ramp, since
* with Cgv down to 0.5 pF nothing else keeps the gate at vin before the bias is up.
XMenable enabled held vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMenable_down enabled held vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCheld held vin sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends wakrel_hold
