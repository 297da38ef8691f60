Phase times of oscillator with ideal Imes and IREF
* The deck is shared by both kits, so the driver's steering pair is two
* switches here, and IMES carries the extracted capacitance of the driver's
* Imes side (cimes). The real steer_charge lets IMES follow CT only above
* about 0.4 VDD, and these switches follow it over the whole ramp, so cimes
* is C_M of benches/ct_balance.sp averaged over the ramp at tt, not its value
* at one point. CT starts just above VDD/4 with the latch reset, so the
* first full period follows a discharge, as in the core.

.param imes=100n
.param cimes=72f

Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vref_supply REF_SUPPLY 0 {vdd}
Iref REF_SUPPLY IREF 100n
Vmes_supply MES_SUPPLY 0 {vdd}
Imes MES_SUPPLY IMES {imes}
Cimes IMES 0 {cimes}

Xosc VDD 0 EN IREF CT DUMP CHARGE CHARGE_B PHASE oscillator
Cphase PHASE 0 20p

Scharge IMES CT 0 CHARGE_B steer
Sdump IMES DUMP 0 CHARGE steer
.model steer sw vt={-vdd/2} vh=0.05 ron=1k roff=1e13

.ic v(ct)={0.25*vdd+0.06} v(xosc.q)=0 v(xosc.qb)={vdd}

* The run stops at 1.6 times the designed period and 40 us, which leaves room
* for the high-capacitance corner and the comparator delays. A period longer
* than that leaves a measure unmet, which voids the run.
.csparam stop={1.6*(10p*(vdd/2)/imes + 10p*(vdd/2)/100n) + 40u}
.csparam rail={vdd}
.csparam mes={imes}
.csparam pin_high={0.7*vdd}
.csparam pin_low={0.3*vdd}
.csparam half={0.5*vdd}
.csparam upper={0.75*vdd}
.csparam lower={0.25*vdd}

* The trapezoidal rule rang on the latch's nodes, and a step of 0.2 us let
* the latch settle on its other state at a change-over. The run integrates
* with Gear, chgtol is cut to 0.1 fC so that the step control sees the
* latch's few fF, and trtol is 1. At ff_hot and 100 nA, on the cell with
* second stages of 200 nA, these read Tch and Tdis of 168.19 and 169.51 us,
* and steps of at most 10 ns 168.17 and 169.50 us.
.option method=gear chgtol=1e-16 trtol=1

.control
tran 10n $&stop 0 0.2u

* EDGES AT PHASE
meas tran rise1 when v(phase)=$&pin_high rise=1
meas tran fall1 when v(phase)=$&pin_low fall=1
meas tran rise2 when v(phase)=$&pin_high rise=2
let tch = (fall1 - rise1)*1e6
let tdis = (rise2 - fall1)*1e6
echo "tch_us = $&tch"
echo "tdis_us = $&tdis"
let error = 100*(100n*tdis/(mes*tch) - 1)
echo "ratio_err_pct = $&error"

* DRIVER DELAYS FROM THE STEERING GATE
meas tran steer_on when v(charge_b)=$&half fall=1
meas tran steer_off when v(charge_b)=$&half rise=1
let skew = ((rise1 - steer_on) - (fall1 - steer_off))*1e9
echo "phase_skew_ns = $&skew"

* COMPARATOR DELAYS TO THE CHANGE-OVER
meas tran charge_on when v(charge)=$&half rise=1
meas tran charge_off when v(charge)=$&half fall=1
meas tran charge_next when v(charge)=$&half rise=2
* Each delay is the distance of CT past its threshold at the change-over over
* the ramp's slope in the last 5 us, so that a comparator that turns before
* the threshold reads a negative delay instead of voiding the run.
let high_before = charge_off - 5u
let low_before = charge_next - 5u
meas tran ct_high_before find v(ct) at=$&high_before
meas tran ct_high_after find v(ct) at=charge_off
meas tran ct_low_before find v(ct) at=$&low_before
meas tran ct_low_after find v(ct) at=charge_next
let td_high = (ct_high_after - upper)*5/(ct_high_after - ct_high_before)
let td_low = (lower - ct_low_after)*5/(ct_low_before - ct_low_after)
echo "td_high_us = $&td_high"
echo "td_low_us = $&td_low"

* DUMP NODES AT THE CHANGE-OVERS
meas tran ct_on find v(ct) at=charge_on
meas tran dump_on find v(dump) at=charge_on
meas tran ct_off find v(ct) at=charge_off
meas tran idle_off find v(xosc.dumph) at=charge_off
meas tran ct_next find v(ct) at=charge_next
meas tran dump_next find v(dump) at=charge_next
* The distance is not named dump, which would hide the node's voltage.
let distance = abs(dump_on - ct_on)
if abs(idle_off - ct_off) > distance
  let distance = abs(idle_off - ct_off)
end
if abs(dump_next - ct_next) > distance
  let distance = abs(dump_next - ct_next)
end
let distance = 1000*distance
echo "dump_mv = $&distance"

* SUPPLY OVER THE PERIOD AND WITH EN LOW
meas tran supply avg i(vdd) from=rise1 to=rise2
let idd = -supply*1e6
echo "idd_ua = $&idd"
* The driver's mirror is off with EN low, so Imes is too.
alter ven dc=0
alter imes dc=0
op
let off = -i(vdd)*1e9
echo "idd_off_na = $&off"
.endc
.end
