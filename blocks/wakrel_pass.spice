* Wakrel pass stage
.subckt wakrel_pass vin vss gate vout fb comp sense copy_top

* pass device, 5 mA at VSG 1.72 V ss -40 C (gate 1.43 V at 3.15 V), gm 16 mS
XMpass vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 W=600 L=1 nf=30 as=174 ad=174 ps=1217 pd=1217

* output sink, 80 times its diode: 5 mA at about 60 uA of pull, short channels for speed
XMcopy sense gate copy_top vin sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMsink vout comp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=1 as=0.87 ad=0.87 ps=6.58 pd=6.58

* divider, three 30 kOhm units, fb at the lower joint (vout/3)
XRtop vout upper vss sky130_fd_pr__res_high_po W=1 L=92
XRmid upper fb vss sky130_fd_pr__res_high_po W=1 L=92
XRbot1 fb vss vss sky130_fd_pr__res_high_po W=1 L=92

* Cc 20 pF, bottom plate on vout so its substrate load stays off comp
XCc comp vout sky130_fd_pr__cap_mim_m3_1 W=71 L=71

* Cgv 17 pF, bottom plate on vin
XCgv gate vin sky130_fd_pr__cap_mim_m3_1 W=16 L=16

XCff comp vin sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* estimated wire loads
Cw_gate gate vss 20f
Cw_comp comp vss 10f
Cw_fb fb vss 5f
.ends wakrel_pass
