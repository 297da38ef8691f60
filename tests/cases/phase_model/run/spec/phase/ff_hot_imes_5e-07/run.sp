* run at ff, 3.6 V, 85 C, res low, cap low
.option seed=1
.temp 85
.param vdd=3.6
.include cells.spice
.param imes=5e-07
.end
