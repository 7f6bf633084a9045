* Wakrel pass stage
.subckt wakrel_pass vin vss gate vout fb comp pull

* pass device, 5 mA at VSG 1.72 V ss -40 C (gate 1.43 V at 3.15 V), gm 16 mS
XMpass vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 W=600 L=1 nf=30 as=174 ad=174 ps=1217 pd=1217

* output sink, 80 times its diode: 5 mA at about 60 uA of pull, short channels for speed
XMsink_diode pull pull vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMsink vout pull vss vss sky130_fd_pr__nfet_g5v0d10v5 W=800 L=0.5 nf=40 as=232 ad=232 ps=1623.2 pd=1623.2

* divider, three 30 kOhm units, fb at the lower joint (vout/3)
XRtop vout upper vss sky130_fd_pr__res_high_po W=1 L=92
XRmid upper fb vss sky130_fd_pr__res_high_po W=1 L=92
XRbot1 fb vss vss sky130_fd_pr__res_high_po W=1 L=92

* Cc 20 pF, bottom plate on vout so its substrate load stays off comp
XCc comp vout sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* Cgv 17 pF, bottom plate on vin
XCgv gate vin sky130_fd_pr__cap_mim_m3_1 W=92 L=92

* estimated wire loads
Cw_gate gate vss 20f
Cw_comp comp vss 10f
Cw_fb fb vss 5f
.ends wakrel_pass
