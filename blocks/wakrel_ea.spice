* Wakrel error amplifier
.include wakrel_hold.spice
.include wakrel_enable.spice
.include wakrel_trim_shift.spice
.include wakrel_pgood.spice
.subckt wakrel_ea vin vss nbias ncas vref ready fb gate comp sense copy_top en vcore vout pgood trim0 trim1 trim2 trim3
+ trim4 sel0 sel1 sel2 sel3 sel4 seln0 seln1 seln2 seln3 seln4

* vref halved and low-passed, corner 30 kHz
* Two strings of 860 kOhm give vhalf at VREF/2 behind 430 kOhm, which with the 12 pF sets the
* corner. The switch opens while the amplifier is held and sits after the tap, so it never
* carries the string's DC current and its resistance adds no offset. The first lower unit is split
* at 0.93 of vhalf for pgood's trip, 1.2 squares short in all for the head that the split adds.
XRh1 vref half_1 vss sky130_fd_pr__res_high_po W=1 L=450
XRh2 half_1 half_2 vss sky130_fd_pr__res_high_po W=1 L=450
XRh3 half_2 half_3 vss sky130_fd_pr__res_high_po W=1 L=450
XRh4 half_3 half_4 vss sky130_fd_pr__res_high_po W=1 L=450
XRh5 half_4 half_5 vss sky130_fd_pr__res_high_po W=1 L=450
XRh6 half_5 vhalf vss sky130_fd_pr__res_high_po W=1 L=450
XRl1a vhalf trip vss sky130_fd_pr__res_high_po W=1 L=188.3
XRl1b trip low_1 vss sky130_fd_pr__res_high_po W=1 L=260.5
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

* tail, 8 uA (four pbias units)
* Four times the old tail raises gm1 through the fold from 10 to 35 uS, so the main loop adds its
* own share to the gate's charge during a load step instead of leaving it all to Cc.
XMtail tail pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=32 L=4 as=9.28 ad=9.28 ps=64.58 pd=64.58

* input pair, 4 uA each in weak inversion, 768 um2 each for matching (amplifier offset 1.3 to 1.6 mV sigma in ldo_dc)
XM1 fold_m fb tail tail sky130_fd_pr__pfet_g5v0d10v5 W=192 L=4 as=55.68 ad=55.68 ps=384.58 pd=384.58
XM2 comp vfilt tail tail sky130_fd_pr__pfet_g5v0d10v5 W=192 L=4 as=55.68 ad=55.68 ps=384.58 pd=384.58

* fold line: a long strong-inversion diode, so the fold sinks match to 0.5%
XMfl_src nfold pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMfl nfold nfold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4.5 L=16 as=1.31 ad=1.31 ps=9.58 pd=9.58
XCfl nfold vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* fold sinks, 5.3 uA against the pair's 4 uA, so the cascodes stand at about 3 uA with no load
XMsink_m fold_m nfold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMsink_c comp nfold vss vss sky130_fd_pr__nfet_g5v0d10v5 W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58

* regulated NMOS cascodes, about 3 uA with no load and 22 uA at 5 mA (tt) with the load-following current
* XMcn is the gate's pull-down. Cc current at comp reaches gate through it one for one.
XMcm drain_m boost_m fold_m vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMcn gate boost_c comp vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pshort line, a short diode on one unit
XMps pshort pshort vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xps_sink pshort nbias ncas vss wakrel_unit_sink
XCps pshort vin sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* fold_m boost amplifier, 3.5 uA by ratio from pshort
* Its load is short, like its diode, so that the gain stays near 30. XMam has an eighth of XMac's
* width at a tenth to a twelfth of its current, so fold_m sits within 30 mV of comp and the
* load-following sinks below see nearly the same drain voltage. At full width it sat 80 mV lower,
* and the output rose by 5 mV from 0 to 5 mA at ff_hot.
XMam boost_m fold_m vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMlm boost_m pshort vin vin sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58

* comp boost amplifier, 26 to 67 uA (ss_cold to ff_hot), 20 to 22 units
* Its pole must sit well above the inner loop's 20 to 30 MHz crossover at 5 mA. At half this
* current the loop at ss_cold and 5 mA peaked near 50 MHz and went unstable. Its two loads
* are short and set by roll-off, the last such bias in the amplifier. W=3.75 rather than 4
* leaves room at ff_hot for the enable and power-good currents, for 0.6 dB of gain margin at
* ss_cold and 5 mA (4.0 dB left).
XMac boost_c comp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
XMlc boost_c pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=3.75 L=0.5 as=1.09 ad=1.09 ps=8.08 pd=8.08
XMlc_sink boost_c pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=3.75 L=0.5 as=1.09 ad=1.09 ps=8.08 pd=8.08

* PMOS cascode mirror, the gate's pull-up
* W L 192 um2 for matching as before, but L 4, so that 27 uA at ff_hot and 5 mA still leaves the
* cascode in saturation with the gate near 1.4 V.
XMpm src_m drain_m vin vin sky130_fd_pr__pfet_g5v0d10v5 W=48 L=4 as=13.92 ad=13.92 ps=96.58 pd=96.58
XMpm_cas drain_m pcas src_m vin sky130_fd_pr__pfet_g5v0d10v5 W=32 L=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
XMpo src_o drain_m vin vin sky130_fd_pr__pfet_g5v0d10v5 W=48 L=4 as=13.92 ad=13.92 ps=96.58 pd=96.58
XMpo_cas gate pcas src_o vin sky130_fd_pr__pfet_g5v0d10v5 W=32 L=1 as=9.28 ad=9.28 ps=64.58 pd=64.58

* class AB pull-up, same current each way from comp
XMab_diode comp comp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMab_copy fold_m comp vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* load-following bias
* The pass stage's copy (about 1:250) returns on sense, and both fold nodes get the same copy of
* it, so the gate's pull-up and pull-down both carry it and the offset does not move with load.
* It speeds the current buffer at 5 mA, where the inner loop crosses near 25 MHz, and it gives a
* 20 uA pull-up at the start of a release, at no cost with no load.
* The limiter caps the copy at 12 pbias units, so a gate driven low at power-up cannot run the
* fold currents away. The 200 kOhm and 1 pF filter keeps both copies slow: unfiltered, the path
* through comp outran the one through the mirror above 30 MHz and peaked the loop.
XMcopy_limit copy_top pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 W=96 L=4 as=27.84 ad=27.84 ps=192.58 pd=192.58
XMcopy_diode sense sense vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XRsense_filter sense sense_slow vss sky130_fd_pr__res_high_po W=1 L=100
XCsense_filter sense_slow vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XMadapt_m fold_m sense_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMadapt_c comp sense_slow vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58

* enable
Xenable vin vss en pbias vcore sleep awake wakrel_enable

* start-up hold
* gate stays at vin until the amplifier has headroom and the reference is in control
Xhold vin vss nbias ncas pbias vref ready awake enabled held wakrel_hold
XMhold gate enabled vin vin sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* soft start
* vfilt follows fb while held, so on release the amplifier starts balanced at the present output
* and its reference climbs to vref through the filter, from 0 V at power-up or from a partly
* discharged output after a brown-out.
XMsoft_track vfilt held fb vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* trim inputs
Xtrim_shift vin vss pbias sleep trim0 trim1 trim2 trim3 trim4 sel0 sel1 sel2 sel3 sel4 seln0 seln1 seln2 seln3 seln4 wakrel_trim_shift

* power good
Xpgood vin vss vout pbias fb trip enabled held ready sleep pgood wakrel_pgood

* estimated wire loads
Cw_gate gate vss 10f
Cw_comp comp vss 10f
Cw_fold fold_m vss 5f
Cw_boost_m boost_m vss 3f
Cw_boost_c boost_c vss 3f
Cw_sense sense vss 3f
Cw_drain drain_m vss 5f
Cw_tail tail vss 5f
.ends wakrel_ea
