* Stand-in resamp: 60 dB, poles at 10 kHz and 20 MHz, outputs about the common mode cm set by the deck
.subckt resamp INP INN OUTP OUTN VCM IBIAS PHI1 PHI2 VDD VSS
Gfirst 0 first INP INN 1m
Rfirst first 0 1meg
Cfirst first 0 15.915p
Gsecond 0 second first 0 1m
Rsecond second 0 1k
Csecond second 0 7.9577p
Eoutp OUTP 0 vol='cm + 0.5*v(second)'
Eoutn OUTN 0 vol='cm - 0.5*v(second)'
Rctrl ctrl 0 1k
Vbref vbref 0 0.6
Rbias IBIAS VSS 100k
.ends
