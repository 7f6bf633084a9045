* Wakrel top level
.subckt wakrel_ldo vin vout vss pgood

* ota and shunt are joined here so that bgr_loop can break the loop between them
Xcore vin vss vref nbias ncas ota ota ready wakrel_core
Xea vin vss nbias ncas vref ready fb gate comp sense copy_top vout pgood wakrel_ea
Xpass vin vss gate vout fb comp sense copy_top wakrel_pass
.ends wakrel_ldo
