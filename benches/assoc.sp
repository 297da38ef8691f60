series-parallel associations against their single equivalent devices
* Both devices of a pair share the gate voltage and have their drains held at
* VDD/2 by zero-volt sources, which read the currents. The NMOS gates are at
* 0.9 V and the PMOS gates 1.1 V below VDD. That is moderate inversion at tt,
* with gm/ID of 12 to 13 per volt in a W/L = 1 device, and it leaves every
* pair deep in saturation at every corner.

Vdd vdd 0 {vdd}
Ehalf half 0 vdd 0 0.5
Vgn gn 0 0.9
Vgp vdd gp 1.1

* NMOS, one column of two units
Vn12 half dn12 0
Xn12 dn12 gn 0 0 assoc_n_1x2
Vn12e half dn12e 0
Xn12e dn12e gn 0 0 assoc_n_1x2_equivalent

* NMOS, four columns of four units
Vn44 half dn44 0
Xn44 dn44 gn 0 0 assoc_n_4x4
Vn44e half dn44e 0
Xn44e dn44e gn 0 0 assoc_n_4x4_equivalent

* PMOS, one column of two units
Vp12 dp12 half 0
Xp12 dp12 gp vdd vdd assoc_p_1x2
Vp12e dp12e half 0
Xp12e dp12e gp vdd vdd assoc_p_1x2_equivalent

.control
op
let n12 = 100 * abs(i(vn12) / i(vn12e) - 1)
let n44 = 100 * abs(i(vn44) / i(vn44e) - 1)
let p12 = 100 * abs(i(vp12) / i(vp12e) - 1)
let in12 = 1e6 * i(vn12)
let in44 = 1e6 * i(vn44)
let ip12 = 1e6 * i(vp12)
echo "current_n_1x2_ua = $&in12"
echo "current_n_4x4_ua = $&in44"
echo "current_p_1x2_ua = $&ip12"
echo "match_n_1x2_pct = $&n12"
echo "match_n_4x4_pct = $&n44"
echo "match_p_1x2_pct = $&p12"
echo "match_pct = $&n12"
echo "match_pct = $&n44"
echo "match_pct = $&p12"
.endc
.end
