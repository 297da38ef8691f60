* run at tt, 3.3 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include ../../../kit/parameters_cap_nom.spice
.option seed=1
.temp 27
.param vdd=3.3
.include cells.spice
.param imes=5e-08
.end
