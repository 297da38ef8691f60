* run at tt, 2.6 V, 27 C
.option seed=1
.temp 27
.param vdd=2.6
.include cells.spice
.param imes=1e-07
.end
