* run at ff, 3.6 V, 85 C, res low, cap low
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include ../../../kit/parameters_cap_low.spice
.option seed=1
.temp 85
.param vdd=3.6
.include cells.spice
.param imes=1e-07
.end
