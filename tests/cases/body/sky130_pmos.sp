body effect of the sky130 5 V pmos at 1 uA
* A diode-connected 2 x 3.55/1 um device, the output cascode's size, with its
* body held at 3.3 V while its source steps down. Run at each corner with
* ngspice -b after changing the section and .temp (tt 27, ss -40, ff 85).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option scale=1.0u

Xcascode0 DRAIN DRAIN SOURCE BODY sky130_fd_pr__pfet_g5v0d10v5 w=3.55 l=1 nf=1
Xcascode1 DRAIN DRAIN SOURCE BODY sky130_fd_pr__pfet_g5v0d10v5 w=3.55 l=1 nf=1
Vbody BODY 0 3.3
Vsource SOURCE 0 3.3
Idrain DRAIN 0 1u

.control
foreach vsb 0 0.1 0.2 0.3 0.4
  alter vsource dc = 3.3 - $vsb
  op
  let vsg = v(source) - v(drain)
  echo "vsb $vsb vsg $&vsg"
end
.endc
.end
