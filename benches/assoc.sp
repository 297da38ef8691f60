series-parallel associations against their single equivalent devices
* Both devices of a pair share the gate voltage and have their drains held at
* VDD/2 by zero-volt sources, which read the currents. On SKY130 the gates
* stand about 0.65 V above threshold at tt (NMOS 1.45 V, PMOS 1.65 V below
* VDD), the overdrive at which Deep Submicron EGFET Based on Transistor
* Association Technique for Chemical Sensing (sections 3 and 4) measured its
* associations within 5% of the single device. At tt the same voltages stand
* 0.8 to 1.0 V above threshold on SG13G2. Every pair is in saturation at every
* corner, and match_pct is read by the row association_match.
*
* A second operating point takes the gates to moderate inversion (NMOS 0.9 V,
* PMOS 1.1 V below VDD), nearer the bias of the block's mirrors. The match is
* poorer there, so its figures are printed as match_moderate_*, which no row
* reads. signoff/pending lists their misses and doc/primitives.md gives them.

Vdd vdd 0 {vdd}
Ehalf half 0 vdd 0 0.5
Vgn gn 0 1.45
Vgp vdd gp 1.65

* NMOS, one column of two units, the shortest that the kit allows
Vn12 half dn12 0
Xn12 dn12 gn 0 0 assoc_n_1x2
Vn12e half dn12e 0
Xn12e dn12e gn 0 0 assoc_n_1x2_equivalent

* PMOS, one column of two units
Vp12 dp12 half 0
Xp12 dp12 gp vdd vdd assoc_p_1x2
Vp12e dp12e half 0
Xp12e dp12e gp vdd vdd assoc_p_1x2_equivalent

* NMOS, two columns of two units
Vn22 half dn22 0
Xn22 dn22 gn 0 0 assoc_n_2x2
Vn22e half dn22e 0
Xn22e dn22e gn 0 0 assoc_n_2x2_equivalent

* PMOS, two columns of two units
Vp22 dp22 half 0
Xp22 dp22 gp vdd vdd assoc_p_2x2
Vp22e dp22e half 0
Xp22e dp22e gp vdd vdd assoc_p_2x2_equivalent

.control
op
let n12 = 100 * abs(i(vn12) / i(vn12e) - 1)
let p12 = 100 * abs(i(vp12) / i(vp12e) - 1)
let n22 = 100 * abs(i(vn22) / i(vn22e) - 1)
let p22 = 100 * abs(i(vp22) / i(vp22e) - 1)
let in12 = 1e6 * i(vn12)
let ip12 = 1e6 * i(vp12)
let in22 = 1e6 * i(vn22)
let ip22 = 1e6 * i(vp22)
echo "current_n_1x2_ua = $&in12"
echo "current_p_1x2_ua = $&ip12"
echo "current_n_2x2_ua = $&in22"
echo "current_p_2x2_ua = $&ip22"
echo "match_n_1x2_pct = $&n12"
echo "match_p_1x2_pct = $&p12"
echo "match_n_2x2_pct = $&n22"
echo "match_p_2x2_pct = $&p22"
echo "match_pct = $&n12"
echo "match_pct = $&p12"
echo "match_pct = $&n22"
echo "match_pct = $&p22"

alter vgn dc = 0.9
alter vgp dc = 1.1
op
let mn12 = 100 * abs(i(vn12) / i(vn12e) - 1)
let mp12 = 100 * abs(i(vp12) / i(vp12e) - 1)
let mn22 = 100 * abs(i(vn22) / i(vn22e) - 1)
let mp22 = 100 * abs(i(vp22) / i(vp22e) - 1)
echo "match_moderate_n_1x2_pct = $&mn12"
echo "match_moderate_p_1x2_pct = $&mp12"
echo "match_moderate_n_2x2_pct = $&mn22"
echo "match_moderate_p_2x2_pct = $&mp22"
.endc
.end
