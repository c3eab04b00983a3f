* subcircuit with no devices

.SUBCKT EMPTY A Y VDD VSS
.ENDS
