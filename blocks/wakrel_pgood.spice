* Wakrel power-good output
.subckt wakrel_pgood vin vss vout pbias fb trip enabled held ready sleep pgood

* comparator tail, a quarter of the pbias unit by length (0.29 to 0.74 uA over the corners)
XMtail tail pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=16 as=2.32 ad=2.32 ps=16.58 pd=16.58

* input pair on the 0.6 V taps, bodies on the tail
* 128 um2 each for about 1 mV of offset, and near weak inversion at a quarter of a microampere, so the
* tail stays out of triode down to about 2 V of input.
XMin_fb side_fb fb tail tail sky130_fd_pr__pfet_g5v0d10v5 W=32 L=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
XMin_trip side_trip trip tail tail sky130_fd_pr__pfet_g5v0d10v5 W=32 L=4 as=9.28 ad=9.28 ps=64.58 pd=64.58

* loads, cross-coupled
* Equal diodes and cross devices leave the latch only just bistable, so the rising and falling
* thresholds nearly coincide on a slow ramp. The 1.3 to 2.4% that the pgood bench prints is mostly
* the comparator's delay on its 2 mV/us ramp. Cross devices 1.15 times wider gave 4.6% there.
XMload_fb side_fb side_fb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcross_fb side_fb side_trip vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMload_trip side_trip side_trip vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMcross_trip side_trip side_fb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 as=0.58 ad=0.58 ps=4.58 pd=4.58

* report into the vout domain, only while the hold is released and the reference is ready
* The copy sinks up to twice the trip side's current, 0.4 to 1 uA, against silent's default.
* Its gate keeps its charge when the input collapses, so the two switches cut it as well.
XMreport silent side_trip report_1 vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreport_enabled report_1 enabled report_2 vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreport_ready report_2 ready vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* silent's default pull-up, with no bias
* Four long devices with their gates on vss give 0.12 to 0.15 uA at 1.84 V, the only standing
* current from vout, and still a few nanoamperes with vout at 1.1 V.
XMsilent1 silent_1 vss vout vout sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsilent2 silent_2 vss silent_1 vout sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsilent3 silent_3 vss silent_2 vout sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsilent4 silent vss silent_3 vout sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* live, the inverse of silent
XMlive_up live silent vout vout sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMlive_down live silent vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* rising-edge delay, 1.76 MOhm and 18 pF
* The resistor and the MIM are the soft start's own kinds, so the delay follows its settling over the
* corners. The plate sits on vout, so delay follows vout at power-up. While held, delay is tied to vout
* from the input side, because a dip at 5 mA empties vout before live can reset it.
XMreset delay live vout vout sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMreset_held delay held vout vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdischarge delay_drain live vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRdelay1 delay delay_1 vss sky130_fd_pr__res_high_po W=1 L=450
XRdelay2 delay_1 delay_2 vss sky130_fd_pr__res_high_po W=1 L=450
XRdelay3 delay_2 delay_3 vss sky130_fd_pr__res_high_po W=1 L=450
XRdelay4 delay_3 delay_4 vss sky130_fd_pr__res_high_po W=1 L=450
XRdelay5 delay_4 delay_5 vss sky130_fd_pr__res_high_po W=1 L=450
XRdelay6 delay_5 delay_6 vss sky130_fd_pr__res_high_po W=1 L=450
XRdelay7 delay_6 delay_7 vss sky130_fd_pr__res_high_po W=1 L=450
XRdelay8 delay_7 delay_8 vss sky130_fd_pr__res_high_po W=1 L=450
XRdelay9 delay_8 delay_9 vss sky130_fd_pr__res_high_po W=1 L=450
XRdelay10 delay_9 delay_10 vss sky130_fd_pr__res_high_po W=1 L=450
XRdelay11 delay_10 delay_11 vss sky130_fd_pr__res_high_po W=1 L=450
XRdelay12 delay_11 delay_drain vss sky130_fd_pr__res_high_po W=1 L=450
XCdelay delay vout sky130_fd_pr__cap_mim_m3_1 W=94.8 L=94.8

* good, the NOR of delay and silent
* On delay, a strong NMOS and a weak PMOS put the threshold near the NMOS threshold, which stretches
* the delay at ff_hot and shortens it at ss_cold, as the soft start does: 28 to 38 us.
XMgood_up1 good_mid silent vout vout sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMgood_up2 good delay good_mid vout sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMgood_down1 good silent vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMgood_down2 good delay vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMgood_n_up good_n good vout vout sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMgood_n_down good_n good vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output, the NOR of good_n and sleep, held low from the input side while held or on a collapse
XMout_awake out_mid sleep vout vout sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMout_up pgood good_n out_mid vout sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMout_down pgood good_n vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMout_sleep pgood sleep vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMout_held pgood held vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMout_collapse pgood collapse vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* collapse detector
* stored follows vout while the input is up and keeps its charge once the input falls. If vout then
* empties (a dip at 5 mA does it in under a microsecond), the inverter fed from stored pulls pgood
* down, which the vout-powered stages can no longer do. Cold, pgood would otherwise keep about 0.6 V.
XMstore stored vin vout vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCstore stored vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XMcollapse_up collapse vout stored stored sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMcollapse_down collapse vout vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* estimated wire loads
Cw_side_fb side_fb vss 3f
Cw_side_trip side_trip vss 3f
Cw_silent silent vss 3f
Cw_pgood pgood vss 5f
.ends wakrel_pgood
