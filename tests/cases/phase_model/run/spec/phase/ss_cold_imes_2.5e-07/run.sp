* run at ss, 3 V, -40 C, res high, cap high
.option seed=1
.temp -40
.param vdd=3.0
.include cells.spice
.param imes=2.5e-07
.end
