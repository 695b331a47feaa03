* Stand-in stage around the stand-in mdac of stage_weights.spice, which a test puts ahead of this
* file. The sub-ADC only loads the inputs, the references and the buffered clocks.
.subckt stage VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 VDD VSS
Xmdac VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 PHI1D PHI1B PHI1ED PHI2D PHI2B VDD VSS mdac
Xsubadc VINP VINN VREFP VREFN VCM PHI1D PHI1B PHI1ED PHI2D PHI2B D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 VDD VSS subadc
.ends

.subckt subadc VINP VINN VREFP VREFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 VDD VSS
Rladder VREFP VREFN 32k
Cinp VINP VSS 100f
Cinn VINN VSS 100f
Rphi1 PHI1 PHI1B 1meg
Rphi1e PHI1E VSS 1meg
Rphi2 PHI2 PHI2B 1meg
Rd0 D0 VSS 1meg
Rd1 D1 VSS 1meg
Rd2 D2 VSS 1meg
Rd3 D3 VSS 1meg
Rd4 D4 VSS 1meg
Rd5 D5 VSS 1meg
Rd6 D6 VSS 1meg
Rd7 D7 VSS 1meg
Rd8 D8 VSS 1meg
Rd9 D9 VSS 1meg
Rd10 D10 VSS 1meg
Rd11 D11 VSS 1meg
Rd12 D12 VSS 1meg
Rd13 D13 VSS 1meg
Rd14 D14 VSS 1meg
Rvcm VCM VSS 1meg
Rvdd VDD VSS 1meg
.ends
