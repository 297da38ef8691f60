output mirror ratio of driver against A in the loop
* IMES is held at frac*vdd and both currents are read where they leave
* driver, so a positive ratio_err_pct means IMES carries more than I(CE)/A.

Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vref VREF 0 0.7
Vsource SUPPLY 0 {vdd}
Iref SUPPLY IREF 100n
Vimes IMES 0 {frac*vdd}

Xota VDD 0 EN VREF RE GATE IREF ota
Xdriver VDD 0 EN GATE CEOUT IMES IREF driver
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
let error = 100*(20*i(vimes)/i(vce) - 1)
echo "ratio_err_pct = $&error"
.endc
.end
