* Wakrel output trim: tap string and selector

* string unit, 6.9 kOhm
* A step follows its unit's match, about 0.6% sigma at 20 um2, far inside the 9% between the largest
* nominal step (0.274%) and the 0.3% row.
.subckt wakrel_trim_unit top bottom vss
XR top bottom vss sky130_fd_pr__res_high_po W=1 L=20
.ends wakrel_trim_unit

* one level of the selector: seln passes low, sel passes high
* The switches only charge fb, which goes to gates, so a small device serves. At 0.6 V with its gate
* near vin it stays well on at 3.15 V and ss, -40 C.
.subckt wakrel_trim_mux out low high sel seln vss
XMlow out seln low vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMhigh out sel high vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends wakrel_trim_mux

* Tap k lies k units above tap0. Code c selects tap (c + 6) mod 32, so code 00000 gives tap 6, the
* untrimmed vout/3, codes 1 to 25 lower the output a step each and codes 26 to 31 raise it 6 to 1
* steps.
.subckt wakrel_trim tap0 tap31 fb sel0 sel1 sel2 sel3 sel4 seln0 seln1 seln2 seln3 seln4 vss

* string, 31 units across the divider's trim segment
Xunit1 tap1 tap0 vss wakrel_trim_unit
Xunit2 tap2 tap1 vss wakrel_trim_unit
Xunit3 tap3 tap2 vss wakrel_trim_unit
Xunit4 tap4 tap3 vss wakrel_trim_unit
Xunit5 tap5 tap4 vss wakrel_trim_unit
Xunit6 tap6 tap5 vss wakrel_trim_unit
Xunit7 tap7 tap6 vss wakrel_trim_unit
Xunit8 tap8 tap7 vss wakrel_trim_unit
Xunit9 tap9 tap8 vss wakrel_trim_unit
Xunit10 tap10 tap9 vss wakrel_trim_unit
Xunit11 tap11 tap10 vss wakrel_trim_unit
Xunit12 tap12 tap11 vss wakrel_trim_unit
Xunit13 tap13 tap12 vss wakrel_trim_unit
Xunit14 tap14 tap13 vss wakrel_trim_unit
Xunit15 tap15 tap14 vss wakrel_trim_unit
Xunit16 tap16 tap15 vss wakrel_trim_unit
Xunit17 tap17 tap16 vss wakrel_trim_unit
Xunit18 tap18 tap17 vss wakrel_trim_unit
Xunit19 tap19 tap18 vss wakrel_trim_unit
Xunit20 tap20 tap19 vss wakrel_trim_unit
Xunit21 tap21 tap20 vss wakrel_trim_unit
Xunit22 tap22 tap21 vss wakrel_trim_unit
Xunit23 tap23 tap22 vss wakrel_trim_unit
Xunit24 tap24 tap23 vss wakrel_trim_unit
Xunit25 tap25 tap24 vss wakrel_trim_unit
Xunit26 tap26 tap25 vss wakrel_trim_unit
Xunit27 tap27 tap26 vss wakrel_trim_unit
Xunit28 tap28 tap27 vss wakrel_trim_unit
Xunit29 tap29 tap28 vss wakrel_trim_unit
Xunit30 tap30 tap29 vss wakrel_trim_unit
Xunit31 tap31 tap30 vss wakrel_trim_unit

* selector tree, bit 0 at the leaves
Xmux0_0 branch1_0 tap6 tap7 sel0 seln0 vss wakrel_trim_mux
Xmux0_1 branch1_1 tap8 tap9 sel0 seln0 vss wakrel_trim_mux
Xmux0_2 branch1_2 tap10 tap11 sel0 seln0 vss wakrel_trim_mux
Xmux0_3 branch1_3 tap12 tap13 sel0 seln0 vss wakrel_trim_mux
Xmux0_4 branch1_4 tap14 tap15 sel0 seln0 vss wakrel_trim_mux
Xmux0_5 branch1_5 tap16 tap17 sel0 seln0 vss wakrel_trim_mux
Xmux0_6 branch1_6 tap18 tap19 sel0 seln0 vss wakrel_trim_mux
Xmux0_7 branch1_7 tap20 tap21 sel0 seln0 vss wakrel_trim_mux
Xmux0_8 branch1_8 tap22 tap23 sel0 seln0 vss wakrel_trim_mux
Xmux0_9 branch1_9 tap24 tap25 sel0 seln0 vss wakrel_trim_mux
Xmux0_10 branch1_10 tap26 tap27 sel0 seln0 vss wakrel_trim_mux
Xmux0_11 branch1_11 tap28 tap29 sel0 seln0 vss wakrel_trim_mux
Xmux0_12 branch1_12 tap30 tap31 sel0 seln0 vss wakrel_trim_mux
Xmux0_13 branch1_13 tap0 tap1 sel0 seln0 vss wakrel_trim_mux
Xmux0_14 branch1_14 tap2 tap3 sel0 seln0 vss wakrel_trim_mux
Xmux0_15 branch1_15 tap4 tap5 sel0 seln0 vss wakrel_trim_mux

Xmux1_0 branch2_0 branch1_0 branch1_1 sel1 seln1 vss wakrel_trim_mux
Xmux1_1 branch2_1 branch1_2 branch1_3 sel1 seln1 vss wakrel_trim_mux
Xmux1_2 branch2_2 branch1_4 branch1_5 sel1 seln1 vss wakrel_trim_mux
Xmux1_3 branch2_3 branch1_6 branch1_7 sel1 seln1 vss wakrel_trim_mux
Xmux1_4 branch2_4 branch1_8 branch1_9 sel1 seln1 vss wakrel_trim_mux
Xmux1_5 branch2_5 branch1_10 branch1_11 sel1 seln1 vss wakrel_trim_mux
Xmux1_6 branch2_6 branch1_12 branch1_13 sel1 seln1 vss wakrel_trim_mux
Xmux1_7 branch2_7 branch1_14 branch1_15 sel1 seln1 vss wakrel_trim_mux

Xmux2_0 branch3_0 branch2_0 branch2_1 sel2 seln2 vss wakrel_trim_mux
Xmux2_1 branch3_1 branch2_2 branch2_3 sel2 seln2 vss wakrel_trim_mux
Xmux2_2 branch3_2 branch2_4 branch2_5 sel2 seln2 vss wakrel_trim_mux
Xmux2_3 branch3_3 branch2_6 branch2_7 sel2 seln2 vss wakrel_trim_mux

Xmux3_0 branch4_0 branch3_0 branch3_1 sel3 seln3 vss wakrel_trim_mux
Xmux3_1 branch4_1 branch3_2 branch3_3 sel3 seln3 vss wakrel_trim_mux

Xmux4_0 fb branch4_0 branch4_1 sel4 seln4 vss wakrel_trim_mux

* estimated wire loads
Cw_sel0 sel0 vss 10f
Cw_seln0 seln0 vss 10f
Cw_sel1 sel1 vss 6f
Cw_seln1 seln1 vss 6f
Cw_sel2 sel2 vss 4f
Cw_seln2 seln2 vss 4f
Cw_sel3 sel3 vss 3f
Cw_seln3 seln3 vss 3f
Cw_sel4 sel4 vss 2f
Cw_seln4 seln4 vss 2f
.ends wakrel_trim
