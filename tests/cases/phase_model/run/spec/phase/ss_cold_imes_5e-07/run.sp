* run at ss, 3 V, -40 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include ../../../kit/parameters_cap_high.spice
.option seed=1
.temp -40
.param vdd=3.0
.include cells.spice
.param imes=5e-07
.end
