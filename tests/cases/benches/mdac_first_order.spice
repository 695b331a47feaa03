* Stand-in mdac: residue of gain 4 scale in phase 2, reset to zero otherwise, first order with time constant tau.
* The deck sets tau, scale, shiftp and shiftn (added to VOUTP and VOUTN) and drift (a common-mode ramp in V/s).
* The buffered clock outputs follow the clock inputs.
.subckt mdac VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 PHI1D PHI1B PHI1ED PHI2D PHI2B VDD VSS
* buffered clocks
Ephi1d PHI1D VSS PHI1 VSS 1
Bphi1b PHI1B VSS v='{vdd} - v(PHI1, VSS)'
Ephi1ed PHI1ED VSS PHI1E VSS 1
Ephi2d PHI2D VSS PHI2 VSS 1
Bphi2b PHI2B VSS v='{vdd} - v(PHI2, VSS)'
Btarget target 0 v='v(PHI2) > {vdd} / 2 ? 4 * {scale} * (v(VINP) - v(VINN) - 0.0625 * ((v(X0) > {vdd} / 2 ? 1 : -1) + (v(X1) > {vdd} / 2 ? 1 : -1) + (v(X2) > {vdd} / 2 ? 1 : -1) + (v(X3) > {vdd} / 2 ? 1 : -1) + (v(X4) > {vdd} / 2 ? 1 : -1) + (v(X5) > {vdd} / 2 ? 1 : -1) + (v(X6) > {vdd} / 2 ? 1 : -1) + (v(X7) > {vdd} / 2 ? 1 : -1) + (v(X8) > {vdd} / 2 ? 1 : -1) + (v(X9) > {vdd} / 2 ? 1 : -1) + (v(X10) > {vdd} / 2 ? 1 : -1) + (v(X11) > {vdd} / 2 ? 1 : -1) + (v(X12) > {vdd} / 2 ? 1 : -1) + (v(X13) > {vdd} / 2 ? 1 : -1) + (v(X14) > {vdd} / 2 ? 1 : -1) + (v(X15) > {vdd} / 2 ? 1 : -1))) : 0'
Rsettle target residue 1k
Csettle residue 0 {tau / 1k}
Eoutp VOUTP 0 vol='v(VCM) + {shiftp} + {drift} * time + v(residue) / 2'
Eoutn VOUTN 0 vol='v(VCM) + {shiftn} + {drift} * time - v(residue) / 2'
Rbias IBIAS VSS 10k
Xresamp VSS cmfb
.ends

* resamp's CMFB nodes, which the transient benches start in their switched steady state
.subckt cmfb VSS
Cctrl ctrl VSS 1p
Vvbref vbref VSS 0.6
.ends
