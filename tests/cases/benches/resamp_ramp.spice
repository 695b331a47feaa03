* Stand-in resamp: outputs part at slope volts per second about 0.9 V
.subckt resamp INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS
Boutp OUTP 0 v=0.9+0.5*slope*time
Boutn OUTN 0 v=0.9-0.5*slope*time
Rbias IBIAS VSS 100k
.ends
