* tt, 1.2 V
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
