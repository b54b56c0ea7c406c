* ss_hot
.lib /kit/models/cornerMOShv.lib mos_ss
.temp 85
.param vdd=3.0
.param vctrl_lo=1.5
