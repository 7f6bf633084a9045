* Wakrel benches: a copy of the bandgap's shunt, read as -i(Eshunt_drain)
* It is driven from shunt and vref through ideal followers, so it loads neither node. The extracted
* core keeps no device names, so the shunt's own current can't be probed.
Eshunt_gate shunt_copy_gate 0 shunt 0 1
Eshunt_drain shunt_copy_drain 0 vref 0 1
XMshunt_copy shunt_copy_drain shunt_copy_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
