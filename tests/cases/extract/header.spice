* ss_hot
.lib /kit/models/cornerMOShv.lib mos_ss
.option seed=1 reltol=1e-4
.temp 85
.param vdd=3.0
.param vctrl_lo=1.5
.param vctrl_hi=3.3
