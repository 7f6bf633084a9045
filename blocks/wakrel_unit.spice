* Wakrel unit cells

* unit sink
* The stabilizer's own NMOS pair copied 1:1, so it carries the unit current (2 uA at tt)
* and needs only the 0.5 V that ncas leaves it.
.subckt wakrel_unit_sink drain nbias ncas vss
XMcas drain ncas mid vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMsink mid nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ends wakrel_unit_sink

* logic inverter for the bandgap's start-up and take-over signals, small so that it loads the
* sense nodes that drive it by only a few femtofarads
.subckt wakrel_inverter out in vin vss
XMup out in vin vin sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMdown out in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends wakrel_inverter
