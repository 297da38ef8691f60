.subckt driver VDD VSS EN GATE CE CT DUMP CHARGE CHARGE_B NBIAS
.ends driver
