* Stand-in stage: the first-order mdac stand-in beside a sub-ADC that decides nothing, every D held
* low. The deck includes mdac_first_order.spice as well.
.subckt stage VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 VDD VSS
Xmdac VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 PHI1D PHI1B PHI1ED PHI2D PHI2B VDD VSS mdac
Xsubadc VINP VINN VREFP VREFN VCM PHI1D PHI1B PHI1ED PHI2D PHI2B D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 VDD VSS subadc
.ends

.subckt subadc VINP VINN VREFP VREFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 VDD VSS
Rd0 D0 VSS 10k
Rd1 D1 VSS 10k
Rd2 D2 VSS 10k
Rd3 D3 VSS 10k
Rd4 D4 VSS 10k
Rd5 D5 VSS 10k
Rd6 D6 VSS 10k
Rd7 D7 VSS 10k
Rd8 D8 VSS 10k
Rd9 D9 VSS 10k
Rd10 D10 VSS 10k
Rd11 D11 VSS 10k
Rd12 D12 VSS 10k
Rd13 D13 VSS 10k
Rd14 D14 VSS 10k
.ends
