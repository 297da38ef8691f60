* run at tt, 3.3 V, 27 C
.option seed=1
.temp 27
.param vdd=3.3
.include cells.spice
.param imes=5e-07
.end
