* The cells of bench weights_stage
.subckt resamp INP INN OUTP OUTN VDD VSS
.ends
.subckt mdac VINP VINN VOUTP VOUTN VDD VSS
Xresamp SUMP SUMN VOUTP VOUTN VDD VSS resamp
.ends
.subckt subadc VINP VINN VDD VSS
.ends
.subckt stage VINP VINN VOUTP VOUTN VDD VSS
Xmdac VINP VINN VOUTP VOUTN VDD VSS mdac
Xsubadc VINP VINN VDD VSS subadc
.ends
