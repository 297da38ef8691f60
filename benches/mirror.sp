mirror ratio of the grid's current mirrors
* Each output is forced to its diode's voltage, so the error left is the
* drawn ratio against what the layout and the models give.

.param iunit = 1u

* NMOS 1:1 and 1:4 into the rail at VSS
Vdd vdd 0 {vdd}
Iin1 vdd in1 {iunit}
Xm1 in1 out1 0 0 mirror_n_1to1
Eout1 force1 0 in1 0 1
Vsense1 force1 out1 0

Iin4 vdd in4 {iunit}
Xm4 in4 out4 0 0 mirror_n_1to4
Eout4 force4 0 in4 0 1
Vsense4 force4 out4 0

* PMOS 1:2 with a wide-swing cascode, biased 0.3 V below the diode
Iin2 in2 0 {iunit}
Xm2 in2 out2 cas2 vdd vdd mirror_p_1to2_cascode
Bcas2 cas2 0 V = V(in2) - 0.3
Eout2 force2 0 in2 0 1
Vsense2 out2 force2 0

* NMOS 1:1 of fingers of four 8 um gates in series
Iin1s vdd in1s {iunit}
Xm1s in1s out1s 0 0 mirror_n_1to1_w1_l8_s4
Eout1s force1s 0 in1s 0 1
Vsense1s force1s out1s 0

* PMOS 1:4 of fingers of two gates in series, under a short and wide cascode
Iin4c in4c 0 {iunit}
Xm4c in4c out4c cas4c vdd vdd mirror_p_1to4_s2_cascode_w4_l1
Bcas4c cas4c 0 V = V(in4c) - 0.3
Eout4c force4c 0 in4c 0 1
Vsense4c out4c force4c 0

.control
* 0.1 to 10 uA, most of the range that the core's mirrors carry
foreach current 100n 1u 10u
  alterparam iunit = $current
  reset
  op
  let unit = $current
  let ratio1 = i(vsense1) / unit
  let ratio4 = i(vsense4) / unit
  let ratio2 = i(vsense2) / unit
  let ratio1s = i(vsense1s) / unit
  let ratio4c = i(vsense4c) / unit
  let error1 = 100 * abs(ratio1 / 1 - 1)
  let error4 = 100 * abs(ratio4 / 4 - 1)
  let error2 = 100 * abs(ratio2 / 2 - 1)
  let error1s = 100 * abs(ratio1s / 1 - 1)
  let error4c = 100 * abs(ratio4c / 4 - 1)
  echo "ratio_n_1to1 = $&ratio1"
  echo "ratio_n_1to4 = $&ratio4"
  echo "ratio_p_1to2_cascode = $&ratio2"
  echo "ratio_n_1to1_w1_l8_s4 = $&ratio1s"
  echo "ratio_p_1to4_s2_cascode_w4_l1 = $&ratio4c"
  echo "ratio_err_pct = $&error1"
  echo "ratio_err_pct = $&error4"
  echo "ratio_err_pct = $&error2"
  echo "ratio_err_pct = $&error1s"
  echo "ratio_err_pct = $&error4c"
end
.endc
.end
