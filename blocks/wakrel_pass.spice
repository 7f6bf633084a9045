* Wakrel pass stage
.include wakrel_trim.spice
.subckt wakrel_pass vin vss gate vout fb comp sense copy_top sel0 sel1 sel2 sel3 sel4 seln0 seln1 seln2 seln3 seln4

* pass device, 5 mA at VSG 1.72 V ss -40 C (gate 1.43 V at 3.15 V), gm 16 mS
XMpass vout gate vin vin sky130_fd_pr__pfet_g5v0d10v5 W=600 L=1 nf=30 as=174 ad=174 ps=1217 pd=1217

* pass copy, W 4 against 600, for the amplifier's load-following bias; its source is the limiter
XMcopy sense gate copy_top vin sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output sink, gate on comp: 4 uA standing at tt (2 to 6.5 uA over the corners)
* comp is held by its regulated cascode, so the sink does not follow the ripple. It keeps the pass
* device out of deep subthreshold with no load, which ends the slow tail after a release, and
* turns on harder only if comp rises once its cascode has been cut off.
XMsink vout comp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=1 as=0.87 ad=0.87 ps=6.58 pd=6.58

* divider, 90.8 kOhm, with the trim string across its 2.5 kOhm segment from trim_low to trim_high
* The segment spans 2.79% of vout, so each of the string's 31 units moves fb by 0.09% of vout, and
* the lengths put the string's tap 6 at exactly vout/3.
XRtop vout upper vss sky130_fd_pr__res_high_po W=1 L=92
XRmid upper trim_high vss sky130_fd_pr__res_high_po W=1 L=85.705
XRtrim trim_high trim_low vss sky130_fd_pr__res_high_po W=1 L=6.72
XRbot trim_low vss vss sky130_fd_pr__res_high_po W=1 L=90.49
Xtrim trim_low trim_high fb sel0 sel1 sel2 sel3 sel4 seln0 seln1 seln2 seln3 seln4 vss wakrel_trim

* Cfb 1 pF from vout to fb, bottom plate on vout
* fb sits behind the string's taps and five switches, about 80 kOhm, and with the pair's gate that
* lag took the ringing after a 1 us release past the 10 mV row at tt. Cfb carries the output's edges
* to fb directly.
XCfb fb vout sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5

* Cc 10 pF, bottom plate on vout so its substrate load stays off comp
* With Cg near 1.7 pF the gate's charge for a 0 to 5 mA step is about 1.1 pC, which 10 pF
* carries at about 0.1 V of droop.
XCc comp vout sky130_fd_pr__cap_mim_m3_1 W=71 L=71

* Cgv 0.5 pF, bottom plate on vin
* Enough to keep 65 degrees at 5 mA and ss_cold. The old 17 pF made the gate's charge ten times
* larger, which no current that the inner loop could carry moved in a microsecond.
XCgv gate vin sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* Cff 0.45 pF from vin into comp
* It cancels the quadrature part of the gate's error, for 40 to 42 dB at 1 MHz. 1 pF overcancels
* (25 dB) and 0.25 pF undercancels (34 dB at ff_hot).
XCff comp vin sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* estimated wire loads
Cw_gate gate vss 20f
Cw_comp comp vss 10f
Cw_fb fb vss 5f
Cw_sense sense vss 3f
.ends wakrel_pass
