input offset of ota and driver in the loop
* The operating point at r2 = 350 kOhm, 2 uA. Each mismatch sample gives one
* vos_mv, and the offset_sigma row takes the sigma of 40.

Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vref VREF 0 0.7
Vsource SUPPLY 0 {vdd}
Iref SUPPLY IREF 100n
* charge phase, Imes into CT
Vcharge CHARGE 0 {vdd}
Vcharge_b CHARGE_B 0 0
Vct CT 0 {vdd/2}
Vdump DUMP 0 {vdd/4}

Xota VDD 0 EN VREF RE GATE IREF ota
Xdriver VDD 0 EN GATE CE CT DUMP CHARGE CHARGE_B IREF driver

R1 CE RE 10k
R2 RE 0 350k
Cce CE 0 10p
Cre RE 0 10p

.control
op
let vos = 1000*(v(re) - v(vref))
echo "vos_mv = $&vos"
.endc
.end
