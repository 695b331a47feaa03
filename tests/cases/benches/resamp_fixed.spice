* Stand-in resamp: outputs held at outp and outn, no gain
.subckt resamp INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS
Voutp OUTP 0 {outp}
Voutn OUTN 0 {outn}
Rctrl ctrl 0 1k
Vbref vbref 0 0.6
Rbias IBIAS VSS 100k
.ends
