* The cells of bench phase
* oscillator, extracted by Magic
.subckt oscillator VDD VSS EN IREF CT DUMP CHARGE CHARGE_B PHASE
X0 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X1 ld CT lt VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=2
X2 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X3 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X4 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X5 DUMP VSS sky130_fd_pr__cap_mim_m3_1 l=11.045 w=11.045
X6 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X7 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X8 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X9 dumph VSS sky130_fd_pr__cap_mim_m3_1 l=11.045 w=11.045
X10 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X11 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X12 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X13 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X14 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X15 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X16 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X17 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11.045 w=11.045
X18 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X19 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X20 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X21 CHARGE_B q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.5
X22 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X23 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X24 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X25 ld CT lt VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.57 pd=4.57 as=0.57 ps=4.57 w=2 l=2
X26 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X27 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X28 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X29 DUMP VSS sky130_fd_pr__cap_mim_m3_1 l=11.045 w=11.045
X30 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X31 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X32 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X33 dumph VSS sky130_fd_pr__cap_mim_m3_1 l=11.045 w=11.045
X34 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X35 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X36 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X37 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X38 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X39 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X40 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X41 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11.045 w=11.045
X42 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X43 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X44 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X45 CHARGE_B q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.5
X46 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
X47 CT VSS sky130_fd_pr__cap_mim_m3_1 l=11.645 w=11.645
Cw0 CHARGE_B CT 1.61091e-14
Cw1 CT VSS 2.2234e-13
Cw2 DUMP VSS 4.1e-14
.ends oscillator
