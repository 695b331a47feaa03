* Stand-in mdac for the startup bench: an ideal residue of gain 4 in phase 2 on an output common mode
* that the deck moves. The deck sets shiftp and shiftn (added to VOUTP and VOUTN), drift (a ramp in V/s),
* and kick and second_kick, steps at kick_at and second_kick_at.
.subckt mdac VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 PHI1D PHI1B PHI1ED PHI2D PHI2B VDD VSS
* buffered clocks
Ephi1d PHI1D VSS PHI1 VSS 1
Bphi1b PHI1B VSS v='{vdd} - v(PHI1, VSS)'
Ephi1ed PHI1ED VSS PHI1E VSS 1
Ephi2d PHI2D VSS PHI2 VSS 1
Bphi2b PHI2B VSS v='{vdd} - v(PHI2, VSS)'
Rbias IBIAS VSS 10k
Bresidue residue 0 v='v(PHI2) > {vdd} / 2 ? 4 * (v(VINP) - v(VINN) - 0.0625 * ((v(X0) > {vdd} / 2 ? 1 : -1) + (v(X1) > {vdd} / 2 ? 1 : -1) + (v(X2) > {vdd} / 2 ? 1 : -1) + (v(X3) > {vdd} / 2 ? 1 : -1) + (v(X4) > {vdd} / 2 ? 1 : -1) + (v(X5) > {vdd} / 2 ? 1 : -1) + (v(X6) > {vdd} / 2 ? 1 : -1) + (v(X7) > {vdd} / 2 ? 1 : -1) + (v(X8) > {vdd} / 2 ? 1 : -1) + (v(X9) > {vdd} / 2 ? 1 : -1) + (v(X10) > {vdd} / 2 ? 1 : -1) + (v(X11) > {vdd} / 2 ? 1 : -1) + (v(X12) > {vdd} / 2 ? 1 : -1) + (v(X13) > {vdd} / 2 ? 1 : -1) + (v(X14) > {vdd} / 2 ? 1 : -1) + (v(X15) > {vdd} / 2 ? 1 : -1))) : 0'
Bcommon common 0 v='v(VCM) + {drift} * time + (time > {kick_at} ? {kick} : 0) + (time > {second_kick_at} ? {second_kick} : 0)'
Eoutp VOUTP 0 vol='v(common) + {shiftp} + v(residue) / 2'
Eoutn VOUTN 0 vol='v(common) + {shiftn} - v(residue) / 2'
.ends
