* Regulator load: 500 pF of MIM and a cascoded NMOS sink mirrored from {iload}
.subckt wakrel_bench_load vout vss iload=0.005

* 500 pF in five 100 pF plates
XC1 vout vss sky130_fd_pr__cap_mim_m3_1 W=223.45 L=223.45
XC2 vout vss sky130_fd_pr__cap_mim_m3_1 W=223.45 L=223.45
XC3 vout vss sky130_fd_pr__cap_mim_m3_1 W=223.45 L=223.45
XC4 vout vss sky130_fd_pr__cap_mim_m3_1 W=223.45 L=223.45
XC5 vout vss sky130_fd_pr__cap_mim_m3_1 W=223.45 L=223.45

* reference branch, fed from its own bench supply so the input pin sees only the sink
Vref_supply ref_supply vss 5
Iref ref_supply ref_top {iload}
XMref_cascode ref_top ref_top ref_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=0.5 nf=10 as=290 ad=290 ps=2058 pd=2058
XMref_mirror ref_mid ref_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=0.5 nf=10 as=290 ad=290 ps=2058 pd=2058
Rref_leak ref_top vss 1e9
Rmid_leak ref_mid vss 1e9

* output branch: draws nothing at 0 V, so a ramp never pulls vout below ground
XMout_cascode vout ref_top out_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=0.5 nf=10 as=290 ad=290 ps=2058 pd=2058
XMout_mirror out_mid ref_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=0.5 nf=10 as=290 ad=290 ps=2058 pd=2058
.ends wakrel_bench_load

* Stabilizer probe: one unit sink on nbias/ncas into a fixed 1.5 V, read as i(v.xprobe.vprobe)
.subckt wakrel_bench_unit_probe nbias ncas vss
Vprobe probe_drain vss 1.5
XMcascode probe_drain ncas probe_mid vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMsink probe_mid nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ends wakrel_bench_unit_probe

* pgood's load: a CMOS input, 50 fF
.subckt wakrel_bench_pgood_load pgood vss
XC pgood vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
.ends wakrel_bench_pgood_load
