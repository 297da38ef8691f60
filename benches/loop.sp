loop gain of ota and driver through Tian's probe
* The loop is broken on the net from the OTA output to the gate of M5,
* which every feedback path crosses (design review R2.1). Tv and Ti come
* from a voltage and a current injection there, and Middlebrook's
* combination (Tv Ti - 1) / (Tv + Ti + 2) gives the loop gain.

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

Xota VDD 0 EN VREF RE OUT IREF ota
Vprobe GATE OUT dc 0 ac 0
Iprobe 0 OUT dc 0 ac 0
Xdriver VDD 0 EN GATE CE CT DUMP CHARGE CHARGE_B IREF driver

* cell model
R1 CE RE 10k
R2 RE 0 {r2}
Cdl RE 0 1f
Cce CE 0 10p
Cre RE 0 10p

.control
* the second run adds the Randles double layer across R2
foreach run 1 2
  if $run = 2
    alter cdl = 100n
  end
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1 100meg
  let tv = -v(out)/v(gate)
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 100meg
  let ti = (1 + i(vprobe))/(-i(vprobe))
  let tv = {$voltage_run}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  meas ac crossing when gain_db=0 fall=1
  meas ac phase find phase_deg at=crossing
  let margin = 180 + phase
  if $run = 1
    echo "pm_deg = $&margin"
    echo "ugf_hz = $&crossing"
  else
    echo "pm_randles_deg = $&margin"
  end
end
.endc
.end
