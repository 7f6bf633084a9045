* Wakrel error amplifier
.include wakrel_hold.spice
.subckt wakrel_ea vin vss nbias ncas vref ready fb gate comp sense copy_top

* vref halved and low-passed, corner 30 kHz
* Two strings of 860 kOhm give vhalf at VREF/2 behind 430 kOhm, which with the 12 pF sets the
* corner. The switch opens while the amplifier is held and sits after the tap, so it never
* carries the string's DC current and its resistance adds no offset.
XRh1 vref half_1 vss sky130_fd_pr__res_high_po W=1 L=450
XRh2 half_1 half_2 vss sky130_fd_pr__res_high_po W=1 L=450
XRh3 half_2 half_3 vss sky130_fd_pr__res_high_po W=1 L=450
XRh4 half_3 half_4 vss sky130_fd_pr__res_high_po W=1 L=450
XRh5 half_4 half_5 vss sky130_fd_pr__res_high_po W=1 L=450
XRh6 half_5 vhalf vss sky130_fd_pr__res_high_po W=1 L=450
XRl1 vhalf low_1 vss sky130_fd_pr__res_high_po W=1 L=450
XRl2 low_1 low_2 vss sky130_fd_pr__res_high_po W=1 L=450
XRl3 low_2 low_3 vss sky130_fd_pr__res_high_po W=1 L=450
XRl4 low_3 low_4 vss sky130_fd_pr__res_high_po W=1 L=450
XRl5 low_4 low_5 vss sky130_fd_pr__res_high_po W=1 L=450
XRl6 low_5 vss vss sky130_fd_pr__res_high_po W=1 L=450
XMsoft_in vhalf enabled vfilt vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCf vfilt vss sky130_fd_pr__cap_mim_m3_1 W=77.5 L=77.5

* pbias line, 2 uA at gm/ID 9
XMpb pbias pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xpb_sink pbias nbias ncas vss wakrel_unit_sink
XCpb pbias vin sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* pcas line: a narrow diode sits well below pbias, so the long mirror devices keep 0.5 V
XMpc pcas pcas vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=6 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpc_sink pcas nbias ncas vss wakrel_unit_sink
XCpc pcas vin sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* tail, 2 uA
XMtail tail pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=32 L=4 as=9.28 ad=9.28 ps=64.58 pd=64.58

* input pair, 1 uA each near weak inversion (gm/ID 17 to 22), so that gm1 is twice that of the
* W=12 L=8 pair at tt and the main loop keeps its crossover with the feedback factor at 1/3.
* Eight times the area keeps the pair's share of the output offset below the old one.
XM1 fold_m fb tail tail sky130_fd_pr__pfet_g5v0d10v5 W=192 L=4 as=55.68 ad=55.68 ps=384.58 pd=384.58
XM2 comp vfilt tail tail sky130_fd_pr__pfet_g5v0d10v5 W=192 L=4 as=55.68 ad=55.68 ps=384.58 pd=384.58

* fold line: a long strong-inversion diode, so the fold sinks match to 0.5%
XMfl_src nfold pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMfl nfold nfold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.5 L=16 as=1.31 ad=1.31 ps=9.58 pd=9.58
XCfl nfold vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* fold sinks, 2 uA at gm/ID 5; the fold nodes are held by the boost loops, so no cascode
XMsink_m fold_m nfold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMsink_c comp nfold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58

* regulated NMOS cascodes, 1 to 2 uA
XMcm drain_m boost_m fold_m vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMcn gate boost_c comp vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pshort line
* A short diode on one unit, so that the fold_m boost load, short to cap the boost gain, is set
* by ratio rather than by short-channel roll-off.
XMps pshort pshort vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xps_sink pshort nbias ncas vss wakrel_unit_sink
XCps pshort vin sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* boost amplifiers, 20 uA each at tt: the short load caps their gain near 30, and the
* current keeps their pole above the buffer crossover, so the regulated cascode does not peak
XMam boost_m fold_m vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMlm boost_m pshort vin vin sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMac boost_c comp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
XMlc boost_c pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* PMOS cascode mirror, 1 uA at gm/ID 7, L 16 for matching
XMpm src_m drain_m vin vin sky130_fd_pr__pfet_g5v0d10v5 W=48 L=4 as=13.92 ad=13.92 ps=96.58 pd=96.58
XMpm_cas drain_m pcas src_m vin sky130_fd_pr__pfet_g5v0d10v5 W=32 L=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
XMpo src_o drain_m vin vin sky130_fd_pr__pfet_g5v0d10v5 W=48 L=4 as=13.92 ad=13.92 ps=96.58 pd=96.58
XMpo_cas gate pcas src_o vin sky130_fd_pr__pfet_g5v0d10v5 W=32 L=1 as=9.28 ad=9.28 ps=64.58 pd=64.58

* class AB pull-up, same current each way from comp
XMab_diode comp comp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMab_copy fold_m comp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

XMlc_sink boost_c pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* adaptive bias: a 1:300 copy of the pass current adds to both fold sinks

XMcopy_limit copy_top pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=96 L=4 as=27.84 ad=27.84 ps=192.58 pd=192.58
XMcopy_diode sense sense vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XRsense_filter sense sense_slow vss sky130_fd_pr__res_high_po W=1 L=100
XCsense_filter sense_slow vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XMadapt_m fold_m sense_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMadapt_c comp sense_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58


* start-up hold
* gate stays at vin until the amplifier has headroom and the reference is in control
Xhold vin vss nbias ncas pbias vref ready enabled held wakrel_hold
XMhold gate enabled vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* soft start
* vfilt follows fb while held, so on release the amplifier starts balanced at the present output
* and its reference climbs to vref through the filter, from 0 V at power-up or from a partly
* discharged output after a brown-out.
XMsoft_track vfilt held fb vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* estimated wire loads
Cw_gate gate vss 10f
Cw_comp comp vss 10f
Cw_fold fold_m vss 5f
Cw_boost_m boost_m vss 3f
Cw_boost_c boost_c vss 3f
Cw_drain drain_m vss 5f
Cw_tail tail vss 5f
.ends wakrel_ea
