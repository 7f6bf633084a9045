* Wakrel bandgap core
.include wakrel_unit.spice
.subckt wakrel_bgr vin vss nbias ncas vref ota shunt ready

* PMOS bias line
* one unit sink into a diode at gm/ID 9, VSG 1.22 V tt
Xb1_sink pbias nbias ncas vss wakrel_unit_sink
XMPD pbias pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XCPB pbias vin sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* top node source
* 8 uA in four units, 3.8 uA for the branches and the rest for the shunt
XMT1 vref pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMT2 vref pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMT3 vref pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMT4 vref pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* branch resistors in unit strips of 7.1 kOhm
* Ra is 39 units in each branch and Rb 4 units. The ratio of 9.75 is near the least box drift
* from -40 to 105 C at tt.
XRA1_1 vref ra1_1 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_2 ra1_1 ra1_2 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_3 ra1_2 ra1_3 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_4 ra1_3 ra1_4 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_5 ra1_4 ra1_5 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_6 ra1_5 ra1_6 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_7 ra1_6 ra1_7 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_8 ra1_7 ra1_8 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_9 ra1_8 ra1_9 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_10 ra1_9 ra1_10 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_11 ra1_10 ra1_11 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_12 ra1_11 ra1_12 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_13 ra1_12 ra1_13 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_14 ra1_13 ra1_14 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_15 ra1_14 ra1_15 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_16 ra1_15 ra1_16 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_17 ra1_16 ra1_17 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_18 ra1_17 ra1_18 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_19 ra1_18 ra1_19 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_20 ra1_19 ra1_20 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_21 ra1_20 ra1_21 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_22 ra1_21 ra1_22 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_23 ra1_22 ra1_23 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_24 ra1_23 ra1_24 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_25 ra1_24 ra1_25 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_26 ra1_25 ra1_26 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_27 ra1_26 ra1_27 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_28 ra1_27 ra1_28 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_29 ra1_28 ra1_29 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_30 ra1_29 ra1_30 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_31 ra1_30 ra1_31 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_32 ra1_31 ra1_32 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_33 ra1_32 ra1_33 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_34 ra1_33 ra1_34 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_35 ra1_34 ra1_35 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_36 ra1_35 ra1_36 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_37 ra1_36 ra1_37 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_38 ra1_37 ra1_38 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA1_39 ra1_38 va vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_1 vref ra2_1 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_2 ra2_1 ra2_2 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_3 ra2_2 ra2_3 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_4 ra2_3 ra2_4 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_5 ra2_4 ra2_5 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_6 ra2_5 ra2_6 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_7 ra2_6 ra2_7 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_8 ra2_7 ra2_8 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_9 ra2_8 ra2_9 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_10 ra2_9 ra2_10 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_11 ra2_10 ra2_11 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_12 ra2_11 ra2_12 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_13 ra2_12 ra2_13 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_14 ra2_13 ra2_14 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_15 ra2_14 ra2_15 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_16 ra2_15 ra2_16 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_17 ra2_16 ra2_17 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_18 ra2_17 ra2_18 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_19 ra2_18 ra2_19 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_20 ra2_19 ra2_20 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_21 ra2_20 ra2_21 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_22 ra2_21 ra2_22 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_23 ra2_22 ra2_23 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_24 ra2_23 ra2_24 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_25 ra2_24 ra2_25 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_26 ra2_25 ra2_26 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_27 ra2_26 ra2_27 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_28 ra2_27 ra2_28 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_29 ra2_28 ra2_29 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_30 ra2_29 ra2_30 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_31 ra2_30 ra2_31 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_32 ra2_31 ra2_32 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_33 ra2_32 ra2_33 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_34 ra2_33 ra2_34 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_35 ra2_34 ra2_35 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_36 ra2_35 ra2_36 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_37 ra2_36 ra2_37 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_38 ra2_37 ra2_38 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRA2_39 ra2_38 vb vss sky130_fd_pr__res_high_po W=1 L=20.5
XRB_1 vb rb_1 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRB_2 rb_1 rb_2 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRB_3 rb_2 rb_3 vss sky130_fd_pr__res_high_po W=1 L=20.5
XRB_4 rb_3 q2e vss sky130_fd_pr__res_high_po W=1 L=20.5

* PNP pair, 1:8
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ21 vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ22 vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ23 vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ24 vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ25 vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ26 vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ27 vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ28 vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40

* OTA
* The output rises when vb rises above va, which turns the shunt on.
* tail: one unit of the bias line
XMOT tail pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* input pair: 1 uA a side (the tail is one unit), two W=80 L=8 devices a side for offset. The bodies sit
* on the tail because their drain wells on vin coupled 1 MHz ripple straight into ota.
XMOB1 mirror vb tail tail sky130_fd_pr__pfet_g5v0d10v5 W=80 L=8 nf=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XMOB2 mirror vb tail tail sky130_fd_pr__pfet_g5v0d10v5 W=80 L=8 nf=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XMOA1 ota va tail tail sky130_fd_pr__pfet_g5v0d10v5 W=80 L=8 nf=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
XMOA2 ota va tail tail sky130_fd_pr__pfet_g5v0d10v5 W=80 L=8 nf=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
* load: two L=20 devices in series, since the load set most of the offset at one
XMOM1 mirror mirror mirror_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=20 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMOM2 mirror_mid mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=20 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMOO1 ota mirror ota_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=20 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMOO2 ota_mid mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=20 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* shunt
* 4.4 uA at gm/ID 7 tt, sized so that its VGS (1.05 V) is near the load diode's (1.09 V)
XMS vref shunt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* compensation
* The 92 kOhm in series with 5.2 pF puts a zero on the pole of vref, which sits near 200 kHz
* once the next stage's filter capacitor hangs on it.
XRZ_1 shunt rz_1 vss sky130_fd_pr__res_high_po W=1 L=22
XRZ_2 rz_1 rz_2 vss sky130_fd_pr__res_high_po W=1 L=22
XRZ_3 rz_2 rz_3 vss sky130_fd_pr__res_high_po W=1 L=22
XRZ_4 rz_3 rz_4 vss sky130_fd_pr__res_high_po W=1 L=22
XRZ_5 rz_4 rz_5 vss sky130_fd_pr__res_high_po W=1 L=22
XRZ_6 rz_5 rz_6 vss sky130_fd_pr__res_high_po W=1 L=22
XRZ_7 rz_6 rz_7 vss sky130_fd_pr__res_high_po W=1 L=22
XRZ_8 rz_7 rz_8 vss sky130_fd_pr__res_high_po W=1 L=22
XRZ_9 rz_8 rz_9 vss sky130_fd_pr__res_high_po W=1 L=22
XRZ_10 rz_9 rz_10 vss sky130_fd_pr__res_high_po W=1 L=22
XRZ_11 rz_10 rz_11 vss sky130_fd_pr__res_high_po W=1 L=22
XRZ_12 rz_11 zero vss sky130_fd_pr__res_high_po W=1 L=22
XCC zero vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* start-up
* A comparator of vref against va holds the shunt preset until Q1's Ra drops about 50 mV. Its input
* pair (2:1) and mirror (1:2) are unbalanced by 4:1, so hold is high while both inputs sit together
* and falls to vss once the core runs. Releasing on VREF alone would let the OTA's offset decide
* the state at -40 C, where the PNPs barely conduct at half a volt.
XMCT detect_tail pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=8 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMCR hold vref detect_tail vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMCE detect_mirror va detect_tail vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMCM1 detect_mirror detect_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCM2 detect_mirror detect_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCO hold detect_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* take-over sense
* The shunt stays preset while hold is high, and after that until the OTA runs and the shunt
* carries about half its nominal current. The OTA counts as running when a replica of its tail
* and one input device on va has headroom and a copy of its mirror stack (same W/L, 1 uA at tt)
* beats a 0.5 uA pull-up, and so does the replica's current. Both pull-ups drop to 0.25 uA once
* preset is low, since without that hysteresis the hand-over cycled at a 1.9 V input on slow
* ramps. The replica runs at 1 uA and eight times the OTA's input current density, so it loses
* headroom first. The copy is there because the tail and the mirror need about a microsecond to
* charge their large gates after the headroom is there, and the replica alone released too early
* on fast ramps. The shunt sense is a half-size copy of the shunt against 1 uA. It counts only
* for the release: once preset is low it is bypassed, because the error amplifier's filter draws
* up to 2.8 uA from vref when its soft start begins, which starves the shunt for a few us and
* had re-armed the preset and cost 10 us of start-up at ss_cold.
XC_inv released hold vin vss wakrel_inverter
XMSU shunt_low pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMSS shunt_low shunt vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 as=0.73 ad=0.73 ps=5.58 pd=5.58
XS_inv shunt_on shunt_low vin vss wakrel_inverter
XMHP1 take_n pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1.25 L=4 nf=1 as=0.36 ad=0.36 ps=3.08 pd=3.08
XMHP2 take_hyst pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1.25 L=4 nf=1 as=0.36 ad=0.36 ps=3.08 pd=3.08
XMHPS take_n preset_n take_hyst vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHF1 take_n released vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHF2 take_n shunt_on shunt_up vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHF2S shunt_up preset_n vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHL take_n released take_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHS take_mid shunt_on sense_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHSB take_mid preset_n sense_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHW sense_mid room copy_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHM copy_mid mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=10 nf=1 as=0.73 ad=0.73 ps=5.58 pd=5.58
XMHF3 take_n room vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHQ1 room_n pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1.25 L=4 nf=1 as=0.36 ad=0.36 ps=3.08 pd=3.08
XMHQ2 room_hyst pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1.25 L=4 nf=1 as=0.36 ad=0.36 ps=3.08 pd=3.08
XMHQS room_n preset_n room_hyst vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHR room_n replica_drain vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XR_inv room room_n vin vss wakrel_inverter
XMHT replica_tail pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMHI replica_drain va replica_tail replica_tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=8 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMHD replica_drain replica_drain vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XT_inv take take_n vin vss wakrel_inverter

* release delay
* preset rises at once when a condition drops and falls about 2 us after the last one is met
* (0.35 uA into the MIM), so that the clamp below has settled. The MIM goes to vin, so preset
* starts high in a ramp, and it sits on a node of its own because on the sense stack its 1 MHz
* current reached the OTA mirror through the copy's gate. Once preset is low a keeper holds it,
* so no ripple reaches nbias through the sink's drain. The MIM counts on the 0.1 pF of wiring that
* the drawn core adds to the node.
XMDF preset take vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMDS preset take delay_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMDD delay_mid nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCHD preset vin sky130_fd_pr__cap_mim_m3_1 W=13 L=13
XMDL preset preset_n vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XH_inv preset_n preset vin vss wakrel_inverter

* shunt preset
* While preset is high, a transmission gate ties Cc to vref, so the shunt is a diode on the top
* node. vref then charges with Cc and settles at the shunt's VGS less a little, about 1.09 V at
* tt and never above 1.15 V at the corners, since the shunt's nominal VGS stays between 0.97 and
* 1.12 V. The branches still carry 1 uA or more, so hold lets go, and the OTA takes over with Cc
* already near its final voltage. The PMOS halves sit in a well of their own on vref, and their
* gate is pulled to vref when off rather than to vin, because a gate on vin couples 1 MHz ripple
* through the gate oxide into that well.
XMPG1 tg_gate vss vref vref sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=10 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMPG2 tg_gate preset vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPN1 vref preset shunt vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPP1 shunt tg_gate vref vref sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPN2 vref preset zero vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPP2 zero tg_gate vref vref sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ready
* ready_n follows preset up at once and falls about 3 us after it, by the same scheme. The OTA is
* then still trimming vref up from the preset level, but it comes from below, and the amplifier's
* soft start follows it through a 30 kHz filter, so no overshoot reaches the output. The MIM
* counts on the 80 fF of drawn wiring on ready_n.
XMRF ready_n preset_n vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRH ready_n preset_n ready_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRD ready_mid nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCRD ready_n vin sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5
XMRL ready_n ready vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRP ready ready_n vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRN ready ready_n vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends wakrel_bgr
