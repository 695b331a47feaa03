* run at ff, 1.98 V, -40 C, res low, cap low
.option seed=1
.temp -40
.param vdd=1.98
.include cells.spice
Xdut VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 VDD VSS mdac
.end
