* a device library with the typical section only
.LIB mos_tt
.param sg13g2_lv_nmos_vfbo = 1.0
.ENDL mos_tt
