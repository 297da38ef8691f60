body effect of the sg13g2 high-voltage pmos at 1 uA
* A diode-connected 2 x 12.25/1 um device, the output cascode's size, with its
* body held at 3.3 V while its source steps down. Run with ngspice -b, with
* the PSP model loaded by pre_osdi.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27

Xcascode0 DRAIN DRAIN SOURCE BODY sg13_hv_pmos w=12.25u l=1u ng=1
Xcascode1 DRAIN DRAIN SOURCE BODY sg13_hv_pmos w=12.25u l=1u ng=1
Vbody BODY 0 3.3
Vsource SOURCE 0 3.3
Idrain DRAIN 0 1u

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
foreach vsb 0 0.1 0.2 0.3 0.4
  alter vsource dc = 3.3 - $vsb
  op
  let vsg = v(source) - v(drain)
  echo "vsb $vsb vsg $&vsg"
end
.endc
.end
