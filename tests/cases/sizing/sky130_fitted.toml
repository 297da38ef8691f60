# ACM constants from plain ngspice sweeps of the sky130 devices at W 10 um and |VDS| 1.65 V, fitted
# from 10 pA to 20 uA, and mismatch constants from the kit files, for the sizing tests.

[nmos]
model = "sky130_fd_pr__nfet_g5v0d10v5"
vds_v = 1.65
avt_mv_um = 8.2
abeta_pct_um = 0.0
mismatch_areas_um2 = [4.0, 16.0, 64.0]
mismatch_samples = 200
cox_ff_um2 = 2.878

[[nmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 1.0
isq_na = 1286.63
slope = 2.175
vt0_v = 1.009
residual_mv = 3.5

[[nmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 2.0
isq_na = 427.96
slope = 2.171
vt0_v = 0.943
residual_mv = 5.1

[[nmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 5.0
isq_na = 214.83
slope = 2.025
vt0_v = 0.88
residual_mv = 6.7

[[nmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 10.0
isq_na = 151.02
slope = 1.904
vt0_v = 0.847
residual_mv = 7.7

[[nmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 20.0
isq_na = 120.95
slope = 1.807
vt0_v = 0.827
residual_mv = 8.8

[[nmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 1.0
isq_na = 926.2
slope = 2.173
vt0_v = 1.069
residual_mv = 2.8

[[nmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 2.0
isq_na = 369.89
slope = 2.174
vt0_v = 1.016
residual_mv = 4.4

[[nmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 5.0
isq_na = 244.77
slope = 2.153
vt0_v = 0.989
residual_mv = 5.7

[[nmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 10.0
isq_na = 173.94
slope = 2.067
vt0_v = 0.961
residual_mv = 6.8

[[nmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 20.0
isq_na = 136.06
slope = 1.966
vt0_v = 0.94
residual_mv = 8.3

[[nmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 1.0
isq_na = 1255.99
slope = 2.157
vt0_v = 0.932
residual_mv = 3.2

[[nmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 2.0
isq_na = 407.16
slope = 2.131
vt0_v = 0.859
residual_mv = 4.8

[[nmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 5.0
isq_na = 177.38
slope = 1.88
vt0_v = 0.77
residual_mv = 10.1

[[nmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 10.0
isq_na = 130.27
slope = 1.761
vt0_v = 0.74
residual_mv = 9.1

[[nmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 20.0
isq_na = 105.78
slope = 1.668
vt0_v = 0.721
residual_mv = 9.6

[pmos]
model = "sky130_fd_pr__pfet_g5v0d10v5"
vds_v = 1.65
avt_mv_um = 12.0
abeta_pct_um = 0.0
mismatch_areas_um2 = [4.0, 16.0, 64.0]
mismatch_samples = 200
cox_ff_um2 = 2.808

[[pmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 1.0
isq_na = 92.71
slope = 1.81
vt0_v = 1.091
residual_mv = 1.7

[[pmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 2.0
isq_na = 47.29
slope = 1.706
vt0_v = 1.054
residual_mv = 3.1

[[pmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 5.0
isq_na = 45.86
slope = 1.776
vt0_v = 1.065
residual_mv = 10.2

[[pmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 10.0
isq_na = 32.88
slope = 1.664
vt0_v = 1.034
residual_mv = 16.3

[[pmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 20.0
isq_na = 25.05
slope = 1.53
vt0_v = 1.007
residual_mv = 20.4

[[pmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 1.0
isq_na = 66.66
slope = 1.821
vt0_v = 1.233
residual_mv = 1.6

[[pmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 2.0
isq_na = 39.09
slope = 1.799
vt0_v = 1.202
residual_mv = 4.1

[[pmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 5.0
isq_na = 36.5
slope = 1.814
vt0_v = 1.203
residual_mv = 6.9

[[pmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 10.0
isq_na = 27.5
slope = 1.716
vt0_v = 1.184
residual_mv = 11.1

[[pmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 20.0
isq_na = 21.17
slope = 1.579
vt0_v = 1.163
residual_mv = 14.8

[[pmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 1.0
isq_na = 117.24
slope = 1.809
vt0_v = 0.965
residual_mv = 2.0

[[pmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 2.0
isq_na = 58.83
slope = 1.671
vt0_v = 0.926
residual_mv = 3.3

[[pmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 5.0
isq_na = 56.1
slope = 1.769
vt0_v = 0.946
residual_mv = 12.6

[[pmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 10.0
isq_na = 38.79
slope = 1.649
vt0_v = 0.904
residual_mv = 20.7

[[pmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 20.0
isq_na = 29.24
slope = 1.517
vt0_v = 0.87
residual_mv = 25.7
