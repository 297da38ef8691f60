CE current limit of the driver with RE shorted to WE
* The OTA sees RE at 0 V against VREF at 0.7 V and drives M5 fully, so the
* CE current is the driver's limit alone.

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
Xdriver VDD 0 EN GATE CEOUT CT DUMP CHARGE CHARGE_B IREF driver
Vce CEOUT CE 0

R1 CE RE 10k
Vshort RE 0 0
Cce CE 0 10p

.control
op
let ice = 1e6*i(vce)
echo "ice_max_ua = $&ice"
.endc
.end
