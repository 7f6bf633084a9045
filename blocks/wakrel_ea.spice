* Wakrel error amplifier
.include wakrel_hold.spice
.subckt wakrel_ea vin vss nbias ncas vref ready fb gate comp pull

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
XMtail tail pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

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
XMsink_m fold_m nfold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.5 L=16 as=1.31 ad=1.31 ps=9.58 pd=9.58
XMsink_c comp nfold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.5 L=16 as=1.31 ad=1.31 ps=9.58 pd=9.58

* regulated NMOS cascodes, 1 to 2 uA
XMcm drain_m boost_m fold_m vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMcn gate boost_c comp vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* boost amplifiers, 20 uA each at tt: the short load caps their gain near 30, and the
* current keeps their pole above the buffer crossover, so the regulated cascode does not peak
XMam boost_m fold_m vss vss sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
XMlm boost_m pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMac boost_c comp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
XMlc boost_c pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* PMOS cascode mirror, 1 uA at gm/ID 7, L 16 for matching
XMpm src_m drain_m vin vin sky130_fd_pr__pfet_g5v0d10v5 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMpm_cas drain_m pcas src_m vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMpo src_o drain_m vin vin sky130_fd_pr__pfet_g5v0d10v5 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMpo_cas gate pcas src_o vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* class AB pull-up, same current each way from comp
XMab_diode comp comp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMab_copy fold_m comp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* load-release kick: a fast rise of vout pushes more Cc current into comp than the cascode
* carries, boost_c collapses, and a strong pull-up lifts gate until the cascode conducts
* again. It draws nothing into gate in regulation, so it adds no offset.
XMrel_sense release boost_c vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMrel_load release pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMkick_drive kick release vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMkick_load kick pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMkick gate kick vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output sink drive
* A release pushes more Cc current into comp than the cascode carries, and boost_c falls by a
* volt or more. Chigh carries that fall onto high, which turns on Mpull and, through the pull
* port, the sink on vout. Chigh stays near 0.13 pF because 2 pF made the sink loop ring at 12 MHz.
XMhigh_sink high_bias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMhigh_diode high_bias high_bias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=16 L=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XRhigh high_bias high vss sky130_fd_pr__res_high_po W=0.35 L=2400
XChigh boost_c high sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* pull source, a quarter of the 0.1 uA diode, so the sink stands at 5 to 12 uA
XMpull pull high vin vin sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* boost_c load, 20 uA more
* Chigh loads boost_c, and the boost amplifier needs twice its current to keep 10 dB of gain
* margin at ss_cold and 5 mA (5.8 dB without this device).
XMlc_sink boost_c pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* sink share
* A copy of the pull current, less the 0.5 uA offset, is mirrored 11 times into gate, so the
* pass device turns off while the sink carries the surplus and the sink then falls back. The
* offset keeps it class B, so nothing flows into gate in regulation and it adds no output offset.
* Near 11 the margins balance: 8 lifts gate too slowly at ff_hot, 16 lifts it past its no-load level.
XMshare_copy share pull vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMshare_offset share pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMshare_diode share share vin vin sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMshare gate share vin vin sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1 as=12.76 ad=12.76 ps=88.58 pd=88.58

* droop pull-down: a 1:8 pair on fb against vfilt turns over only about 250 mV below vfilt,
* since its devices are in strong inversion, and past the 0.5 uA sink it pulls 6 uA more from
* comp. With fb at a third of vout that is a fall of about 0.75 V at the output, so it now acts
* only in a gross droop, and the sense below does the work. It is off in regulation, so it adds no offset, and it acts through comp so that the Cc
* loop does not fight it. The droop sense below answers a fast fall much sooner.
XMtail_droop tail_droop pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMdroop_fb droop fb tail_droop tail_droop sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMdroop_ref vss vfilt tail_droop tail_droop sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMdroop_sink droop nfold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.2 L=16 as=0.35 ad=0.35 ps=2.98 pd=2.98
XMdroop_pull comp droop vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* droop sense
* A falling fb draws current through Csense out of the common-gate source, which a unit bias
* holds low-impedance. The copy stands against a floor 1 uA above its own 2 uA, so the
* pull-down carries nothing until vout falls faster than about 190 mV/us. Past that it draws 20
* times the excess from comp. Csense is 16 pF because fb is a third of vout; at 8 pF the sense
* halved when fb moved down from two thirds, and the 1 us droop grew from 1.48 to 1.33 V at
* ff_hot. A 0.5 uA band was overcome by the copy's channel-length modulation and mismatch in a quarter of the samples at
* ss_cold, where the pull then held the loop open.
XCsense sense fb sky130_fd_pr__cap_mim_m3_1 W=89 L=89
XMsense_cas sense_drain ncas sense vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMsense_bias sense nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMsense_diode sense_drain sense_drain vin vin sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMsense_copy sense_out sense_drain vin vin sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMsense_floor1 sense_out nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMsense_floor2 sense_out nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 as=0.73 ad=0.73 ps=5.58 pd=5.58
XMsense_mirror sense_out sense_out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsense_pull comp sense_out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* release hold-off
* Each kick sets sense_hold, which shorts the sense mirror for about 2 us. Without it the sense
* answers the kick's own undershoots during a release, pulls gate back down and keeps the kick
* firing, which raised the release peak by up to 80 mV at ss_cold and ff_hot.
XMsense_hold_set vin release sense_hold vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMsense_hold_reset sense_hold nfold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XChold sense_hold vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XMsense_lock sense_out sense_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cw_sense sense vss 3f
Cw_sense_out sense_out vss 3f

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
Cw_droop droop vss 3f
Cw_pull pull vss 5f
Cw_high high vss 3f
.ends wakrel_ea
