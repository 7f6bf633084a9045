* Wakrel trim inputs: level shifters and selector drivers
.include wakrel_unit.spice

* one bit
* The pin pulls shifted low against a tenth of a pbias unit, so a bit held high costs that
* current only while the bias runs, and a bit held low costs nothing. In standby the bias is off
* and sleep holds shifted low, so no gate below is left floating.
.subckt wakrel_trim_bit vin vss quiet pbias sleep trim sel seln

* level shifter: W 1 L 8 on pbias is a sixteenth of its W 8 L 4 diode's unit, or about a tenth
* with 3 V across it, and the pin's device sinks far more at 1.8 V of gate
XMsource shifted pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpin shifted trim vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsleep shifted sleep vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlevel level shifted vin vss wakrel_inverter

* selector drivers, two NOR gates crossed
* Each line rises only once its partner has fallen below the NOR's threshold, near 1 V, where the
* switches on the partner line are already off, so two taps are never joined while the code changes.
* The series pull-ups make the rise slow and the single pull-downs make the fall fast. They run
* from the quiet line, in a well of their own.
XMsel_up1 sel_mid seln quiet quiet sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsel_up2 sel shifted sel_mid quiet sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsel_down1 sel shifted vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsel_down2 sel seln vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMseln_up1 seln_mid sel quiet quiet sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMseln_up2 seln level seln_mid quiet sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMseln_down1 seln level vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMseln_down2 seln sel vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* estimated wire loads
Cw_shifted shifted vss 2f
Cw_level level vss 2f
.ends wakrel_trim_bit

.subckt wakrel_trim_shift vin vss pbias sleep trim0 trim1 trim2 trim3 trim4 sel0 sel1 sel2 sel3 sel4 seln0 seln1 seln2 seln3 seln4

* quiet line for the drivers, vin filtered near 45 kHz (27 dB at 1 MHz)
* Every switch that is on couples its gate into fb, so gates at vin put the input's ripple on fb
* and cost several dB of rejection at 1 MHz. The drivers draw no static current, so five long PMOS
* in series (gates on vss, so they stay on in standby) and 2 pF to vss filter it.
XMquiet1 quiet_1 vss vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMquiet2 quiet_2 vss quiet_1 vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMquiet3 quiet_3 vss quiet_2 vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMquiet4 quiet_4 vss quiet_3 vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMquiet5 quiet vss quiet_4 vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCquiet quiet vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32

Xbit0 vin vss quiet pbias sleep trim0 sel0 seln0 wakrel_trim_bit
Xbit1 vin vss quiet pbias sleep trim1 sel1 seln1 wakrel_trim_bit
Xbit2 vin vss quiet pbias sleep trim2 sel2 seln2 wakrel_trim_bit
Xbit3 vin vss quiet pbias sleep trim3 sel3 seln3 wakrel_trim_bit
Xbit4 vin vss quiet pbias sleep trim4 sel4 seln4 wakrel_trim_bit
.ends wakrel_trim_shift
