CE current limit of the driver with RE shorted to WE
* The OTA sees RE at 0 V against VREF at 0.7 V and drives M5 fully, so the
* CE current is the driver's limit alone.

Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vref VREF 0 0.7
Vsource SUPPLY 0 {vdd}
Iref SUPPLY IREF 100n
Vimes IMES 0 {vdd/2}

Xota VDD 0 EN VREF RE GATE IREF ota
Xdriver VDD 0 EN GATE CEOUT IMES IREF driver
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
