* Wakrel top level
.subckt wakrel_ldo vin vout vss en pgood trim0 trim1 trim2 trim3 trim4

* ota and shunt are joined here so that bgr_loop can break the loop between them
Xcore vcore vss vref nbias ncas ota ota ready wakrel_core
Xea vin vss nbias ncas vref ready fb gate comp sense copy_top en vcore vout pgood trim0 trim1 trim2 trim3 trim4
+ sel0 sel1 sel2 sel3 sel4 seln0 seln1 seln2 seln3 seln4 wakrel_ea
Xpass vin vss gate vout fb comp sense copy_top sel0 sel1 sel2 sel3 sel4 seln0 seln1 seln2 seln3 seln4 wakrel_pass
.ends wakrel_ldo
