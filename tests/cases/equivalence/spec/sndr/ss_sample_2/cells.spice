* The cells of bench sndr
.subckt resamp INP INN OUTP OUTN VDD VSS
.ends
.subckt mdac VINP VINN VOUTP VOUTN VDD VSS
Xresamp SUMP SUMN VOUTP VOUTN VDD VSS resamp
.ends
