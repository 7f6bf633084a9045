* Wakrel ripple stabilizer
.subckt wakrel_stab vin vss nbias ncas

* PMOS low-voltage cascode mirror
* mirror pair: 2 uA at gm/ID 9, VSG 1.22 V tt, L 4 for matching
XMP1 p1 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMP2 p2 pgate vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* cascodes: gm/ID 16, short L keeps VSG near the mirror's
XMP1C ncas pcas p1 vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMP2C pgate pcas p2 vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* PMOS self-bias resistor, 176 kOhm
* The 0.36 V drop leaves 0.38 V across the mirror pair (VDSsat 0.19 V tt, 0.27 V against 0.14 V at ss_cold).
XRP_1 pgate rp_1 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_2 rp_1 rp_2 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_3 rp_2 rp_3 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_4 rp_3 rp_4 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_5 rp_4 rp_5 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_6 rp_5 rp_6 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_7 rp_6 rp_7 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_8 rp_7 rp_8 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_9 rp_8 rp_9 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_10 rp_9 rp_10 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_11 rp_10 rp_11 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_12 rp_11 rp_12 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_13 rp_12 rp_13 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_14 rp_13 rp_14 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_15 rp_14 rp_15 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_16 rp_15 rp_16 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_17 rp_16 rp_17 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_18 rp_17 rp_18 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_19 rp_18 rp_19 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_20 rp_19 rp_20 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_21 rp_20 rp_21 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_22 rp_21 rp_22 vss sky130_fd_pr__res_high_po W=1 L=22
XRP_23 rp_22 pcas vss sky130_fd_pr__res_high_po W=1 L=22

* NMOS diode-like pair, the unit that every sink copies
* bottom: 2 uA at gm/ID 10, VGS 0.96 V tt; cascode: gm/ID 17
XMN1C nbias ncas n1 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN1 n1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* NMOS self-bias resistor, 176 kOhm
* ncas sits 0.36 V above nbias, so a unit sink's bottom device keeps 0.34 V (VDSsat 0.16 V tt).
XRN_1 ncas rn_1 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_2 rn_1 rn_2 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_3 rn_2 rn_3 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_4 rn_3 rn_4 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_5 rn_4 rn_5 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_6 rn_5 rn_6 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_7 rn_6 rn_7 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_8 rn_7 rn_8 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_9 rn_8 rn_9 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_10 rn_9 rn_10 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_11 rn_10 rn_11 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_12 rn_11 rn_12 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_13 rn_12 rn_13 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_14 rn_13 rn_14 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_15 rn_14 rn_15 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_16 rn_15 rn_16 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_17 rn_16 rn_17 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_18 rn_17 rn_18 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_19 rn_18 rn_19 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_20 rn_19 rn_20 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_21 rn_20 rn_21 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_22 rn_21 rn_22 vss sky130_fd_pr__res_high_po W=1 L=22
XRN_23 rn_22 nbias vss sky130_fd_pr__res_high_po W=1 L=22

* beta multiplier side, K = 8 units over the source resistor
XMN2C1 pcas ncas n2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN2C2 pcas ncas n2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN2C3 pcas ncas n2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN2C4 pcas ncas n2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN2C5 pcas ncas n2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN2C6 pcas ncas n2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN2C7 pcas ncas n2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN2C8 pcas ncas n2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN21 n2 nbias s2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN22 n2 nbias s2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN23 n2 nbias s2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN24 n2 nbias s2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN25 n2 nbias s2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN26 n2 nbias s2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN27 n2 nbias s2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMN28 n2 nbias s2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* source resistor, 53 kOhm for 2 uA at tt
XRS_1 s2 rs_1 vss sky130_fd_pr__res_high_po W=1 L=22
XRS_2 rs_1 rs_2 vss sky130_fd_pr__res_high_po W=1 L=22
XRS_3 rs_2 rs_3 vss sky130_fd_pr__res_high_po W=1 L=22
XRS_4 rs_3 rs_4 vss sky130_fd_pr__res_high_po W=1 L=22
XRS_5 rs_4 rs_5 vss sky130_fd_pr__res_high_po W=1 L=22
XRS_6 rs_5 rs_6 vss sky130_fd_pr__res_high_po W=1 L=22
XRS_7 rs_6 vss vss sky130_fd_pr__res_high_po W=1 L=22

* start-up
* A unit copy of the core current on nbias holds start low against a long PMOS stack. With the
* core dead, ncas sits at vss, the stack lifts start and the injector pulls pgate down, at any
* input and on any ramp, until the copy takes over near 0.1 uA of core current. Running, the
* stack's gates sit on ncas, so it carries about 0.1 uA and the injector is off.
XMSU1 vin ncas su1 vin sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMSU2 su1 ncas su2 vin sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMSU3 su2 ncas su3 vin sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMSU4 su3 ncas start vin sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMSS start nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMSI pgate start vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bias line decoupling, 1.9 pF each, NMOS lines to vss and PMOS lines to vin
XCNB nbias vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCNC ncas vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCPG pgate vin sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCPC pcas vin sky130_fd_pr__cap_mim_m3_1 W=30 L=30

.ends wakrel_stab
