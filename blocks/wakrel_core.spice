* Wakrel core: ripple stabilizer and bandgap
.include wakrel_stab.spice
.include wakrel_bgr.spice

.subckt wakrel_core vin vss vref nbias ncas ota shunt ready
Xstab vin vss nbias ncas wakrel_stab
Xbgr vin vss nbias ncas vref ota shunt ready wakrel_bgr
.ends wakrel_core
