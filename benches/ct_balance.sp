Capacitance that joins CT in each phase, driver and oscillator
* Each side is drawn twice, once in each phase, with its CT held by a source
* at frac*vdd with AC 1. At 10 kHz the imaginary part of a source's current
* is its capacitance. C_M is what the driver adds in the charge phase and C_D
* what the oscillator adds in the discharge phase (R3.2). A steering switch
* that runs out of gate drive saturates, and the node behind it then stops
* following CT, so both figures change with frac.

.param freq=10k

Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vref VREF 0 0.7
Vsource SUPPLY 0 {vdd}
Vdump DUMP 0 {vdd/4}
Vhigh HIGH 0 {vdd}

* DRIVER IN THE CHARGE PHASE
Iref_m1 SUPPLY IREF_M1 100n
Vct_m1 CT_M1 0 dc {frac*vdd} ac 1
Xota_m1 VDD 0 EN VREF RE_M1 GATE_M1 IREF_M1 ota
Xdriver_m1 VDD 0 EN GATE_M1 CEOUT_M1 CT_M1 DUMP HIGH 0 IREF_M1 driver
Vce_m1 CEOUT_M1 CE_M1 0
R1_m1 CE_M1 RE_M1 10k
R2_m1 RE_M1 0 350k
Cce_m1 CE_M1 0 10p
Cre_m1 RE_M1 0 10p

* DRIVER IN THE DISCHARGE PHASE
Iref_m0 SUPPLY IREF_M0 100n
Vct_m0 CT_M0 0 dc {frac*vdd} ac 1
Xota_m0 VDD 0 EN VREF RE_M0 GATE_M0 IREF_M0 ota
Xdriver_m0 VDD 0 EN GATE_M0 CEOUT_M0 CT_M0 DUMP 0 HIGH IREF_M0 driver
Vce_m0 CEOUT_M0 CE_M0 0
R1_m0 CE_M0 RE_M0 10k
R2_m0 RE_M0 0 350k
Cce_m0 CE_M0 0 10p
Cre_m0 RE_M0 0 10p

* The loop also settles with M5 off, as in the ratio bench. The start at
* GATE cuts Newton's iterations from thousands to tens.
.nodeset v(re_m1)=0.7 v(re_m0)=0.7 v(gate_m1)=1.7 v(gate_m0)=1.7

* OSCILLATOR IN THE DISCHARGE PHASE
Iref_d1 SUPPLY IREF_D1 100n
Vct_d1 CT_D1 0 dc {frac*vdd} ac 1
Xosc_d1 VDD 0 EN IREF_D1 CT_D1 DUMP 0 HIGH PHASE_D1 oscillator

* OSCILLATOR IN THE CHARGE PHASE
Iref_d0 SUPPLY IREF_D0 100n
Vct_d0 CT_D0 0 dc {frac*vdd} ac 1
Xosc_d0 VDD 0 EN IREF_D0 CT_D0 DUMP HIGH 0 PHASE_D0 oscillator

* The latch holds either state while CT lies between the thresholds, and
* nodesets on Q and QB did not survive ngspice's gmin stepping at 8 of
* 18 points. The latch reaches CT only through CHARGE and CHARGE_B, so those
* are held at the phase instead, and the inverters that drive them may fight
* the rails here without changing what CT sees.

.csparam freq={freq}

.control
* CAPACITANCE FROM EACH CT SOURCE
* A source's current runs from its plus node through it, so a capacitor on
* CT reads as a negative imaginary part.
ac lin 1 $&freq $&freq
let scale = -1e15/(2*pi*$&freq)
let c_m1 = scale*imag(i(vct_m1))
let c_m0 = scale*imag(i(vct_m0))
let c_d1 = scale*imag(i(vct_d1))
let c_d0 = scale*imag(i(vct_d0))
let c_charge = c_m1 - c_m0
let c_discharge = c_d1 - c_d0
let c_balance = c_discharge - c_charge
echo "c_charge_ff = $&c_charge"
echo "c_discharge_ff = $&c_discharge"
echo "c_balance_ff = $&c_balance"
.endc
.end
