* Stand-in resamp: 60 dB with a pole at 10 kHz, its input offset set by the deck, outputs about 0.9 V
.subckt resamp INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS
Gfirst 0 first cur='1m * (v(INP) - v(INN) - offset)'
Rfirst first 0 1meg
Cfirst first 0 15.915p
Eoutp OUTP 0 vol='0.9 + 0.5*v(first)'
Eoutn OUTN 0 vol='0.9 - 0.5*v(first)'
Rctrl ctrl 0 1k
Vbref vbref 0 0.6
Rbias IBIAS VSS 100k
.ends
