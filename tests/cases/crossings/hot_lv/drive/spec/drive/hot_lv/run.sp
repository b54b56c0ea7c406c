* run at ff, 3 V, 85 C, res bcs, cap bcs, hbt bcs
.lib /pdk/models/cornerMOShv.lib mos_ff
.lib /pdk/models/cornerRES.lib res_bcs
.lib /pdk/models/cornerCAP.lib cap_bcs
