# ACM constants from plain ngspice sweeps of the sg13g2 devices at W 10 um and |VDS| 1.65 V, fitted
# from 10 pA to 20 uA, and mismatch constants from the kit files, for the sizing tests.

[nmos]
model = "sg13_hv_nmos"
vds_v = 1.65
avt_mv_um = 7.0
abeta_pct_um = 0.5
mismatch_areas_um2 = [4.0, 16.0, 64.0]
mismatch_samples = 200
cox_ff_um2 = 4.34

[[nmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 1.0
isq_na = 72.14
slope = 1.339
vt0_v = 0.634
residual_mv = 0.9

[[nmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 2.0
isq_na = 65.16
slope = 1.359
vt0_v = 0.606
residual_mv = 0.7

[[nmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 5.0
isq_na = 65.9
slope = 1.386
vt0_v = 0.591
residual_mv = 1.8

[[nmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 10.0
isq_na = 71.5
slope = 1.417
vt0_v = 0.592
residual_mv = 3.4

[[nmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 20.0
isq_na = 79.93
slope = 1.461
vt0_v = 0.599
residual_mv = 5.2

[[nmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 1.0
isq_na = 43.71
slope = 1.306
vt0_v = 0.709
residual_mv = 0.5

[[nmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 2.0
isq_na = 40.38
slope = 1.333
vt0_v = 0.687
residual_mv = 0.7

[[nmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 5.0
isq_na = 43.64
slope = 1.383
vt0_v = 0.679
residual_mv = 2.8

[[nmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 10.0
isq_na = 50.75
slope = 1.443
vt0_v = 0.685
residual_mv = 5.0

[[nmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 20.0
isq_na = 62.05
slope = 1.53
vt0_v = 0.697
residual_mv = 7.5

[[nmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 1.0
isq_na = 103.28
slope = 1.382
vt0_v = 0.558
residual_mv = 1.8

[[nmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 2.0
isq_na = 89.86
slope = 1.395
vt0_v = 0.523
residual_mv = 1.3

[[nmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 5.0
isq_na = 87.37
slope = 1.411
vt0_v = 0.502
residual_mv = 1.3

[[nmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 10.0
isq_na = 90.76
slope = 1.428
vt0_v = 0.499
residual_mv = 2.3

[[nmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 20.0
isq_na = 96.48
slope = 1.452
vt0_v = 0.502
residual_mv = 3.5

[pmos]
model = "sg13_hv_pmos"
vds_v = 1.65
avt_mv_um = 4.5
abeta_pct_um = 0.4
mismatch_areas_um2 = [4.0, 16.0, 64.0]
mismatch_samples = 200
cox_ff_um2 = 4.448

[[pmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 1.0
isq_na = 28.93
slope = 1.534
vt0_v = 0.667
residual_mv = 1.0

[[pmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 2.0
isq_na = 26.37
slope = 1.526
vt0_v = 0.675
residual_mv = 1.3

[[pmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 5.0
isq_na = 23.26
slope = 1.5
vt0_v = 0.673
residual_mv = 2.6

[[pmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 10.0
isq_na = 20.34
slope = 1.449
vt0_v = 0.663
residual_mv = 5.3

[[pmos.acm]]
corner = "tt"
temp = 27.0
width_um = 10.0
length_um = 20.0
isq_na = 15.84
slope = 1.331
vt0_v = 0.642
residual_mv = 11.5

[[pmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 1.0
isq_na = 19.78
slope = 1.505
vt0_v = 0.775
residual_mv = 0.5

[[pmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 2.0
isq_na = 18.65
slope = 1.498
vt0_v = 0.786
residual_mv = 0.9

[[pmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 5.0
isq_na = 16.52
slope = 1.469
vt0_v = 0.786
residual_mv = 2.2

[[pmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 10.0
isq_na = 14.24
slope = 1.409
vt0_v = 0.778
residual_mv = 4.8

[[pmos.acm]]
corner = "ss_cold"
temp = -40.0
width_um = 10.0
length_um = 20.0
isq_na = 10.43
slope = 1.257
vt0_v = 0.759
residual_mv = 10.9

[[pmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 1.0
isq_na = 38.51
slope = 1.574
vt0_v = 0.562
residual_mv = 2.2

[[pmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 2.0
isq_na = 35.1
slope = 1.579
vt0_v = 0.57
residual_mv = 3.4

[[pmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 5.0
isq_na = 30.43
slope = 1.551
vt0_v = 0.564
residual_mv = 4.0

[[pmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 10.0
isq_na = 26.72
slope = 1.505
vt0_v = 0.552
residual_mv = 6.3

[[pmos.acm]]
corner = "ff_hot"
temp = 85.0
width_um = 10.0
length_um = 20.0
isq_na = 21.46
slope = 1.404
vt0_v = 0.528
residual_mv = 12.5
