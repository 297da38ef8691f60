.subckt driver VDD VSS EN GATE CE IMES NBIAS
.ends driver
