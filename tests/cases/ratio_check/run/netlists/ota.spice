.subckt ota VDD VSS EN VREF INN OUT IREF
.ends ota
