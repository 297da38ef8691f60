output mirror ratio of driver against A in the loop
* CT is held at frac*vdd in the charge phase, so the current into its source
* is Imes read through the steering switch. Both currents are read where they
* leave driver, so a positive ratio_err_pct means CT takes more than I(CE)/A.

Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vref VREF 0 0.7
Vsource SUPPLY 0 {vdd}
Iref SUPPLY IREF 100n
* charge phase, Imes into CT
Vcharge CHARGE 0 {vdd}
Vcharge_b CHARGE_B 0 0
Vct CT 0 {frac*vdd}
Vdump DUMP 0 {vdd/4}

Xota VDD 0 EN VREF RE GATE IREF ota
Xdriver VDD 0 EN GATE CEOUT CT DUMP CHARGE CHARGE_B IREF driver
Vce CEOUT CE 0

R1 CE RE 10k
R2 RE 0 {r2}
Cce CE 0 10p
Cre RE 0 10p

* The loop also settles with M5 off and no current, and a Newton start from
* zero can land there. The nodeset starts RE at VREF instead.
.nodeset v(re)=0.7

.control
op
let error = 100*(20*i(vct)/i(vce) - 1)
echo "ratio_err_pct = $&error"
.endc
.end
