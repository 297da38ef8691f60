noise of ota and driver from VREF to RE
* The loop holds RE at VREF, so the noise at RE is the noise of the cell
* potential, integrated over 0.1 Hz to 1 kHz. No switch sits in the path.

Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vref VREF 0 dc 0.7 ac 1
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
noise v(re) vref dec 20 0.1 1k
setplot noise2
let vn = 1e6*onoise_total
echo "vn_uvrms = $&vn"
.endc
.end
