* Stand-in mdac with memory of the previous conversion's input.
* In phase 2 the residue target is 4 scale (Vin - sum Delta_i x_i) + carry (prev - cur), cur the input held at
* the last phase 1 and prev the one held a conversion earlier. carry is carry_up when prev < cur and |cur| >= 0.5,
* carry_small when prev < cur and |cur| < 0.5, and carry_down when prev > cur. The deck sets tau and scale.
.param carry_up=0 carry_down=0 carry_small=0

.subckt mdac VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 PHI1D PHI1B PHI1ED PHI2D PHI2B VDD VSS
* buffered clocks
Ephi1d PHI1D VSS PHI1 VSS 1
Bphi1b PHI1B VSS v='{vdd} - v(PHI1, VSS)'
Ephi1ed PHI1ED VSS PHI1E VSS 1
Ephi2d PHI2D VSS PHI2 VSS 1
Bphi2b PHI2B VSS v='{vdd} - v(PHI2, VSS)'

* input holds
* Each hold follows its source through 1 mS into 1 pF while its clock is high and through 1 pS
* otherwise, which keeps a DC path at the operating point and moves a held input by at most 1 uV a period.
* prev takes cur through mid, so that it still holds the earlier input while cur tracks the next.
Bcur 0 cur i='(v(VINP) - v(VINN) - v(cur)) * (v(PHI1) > {vdd} / 2 ? 1m : 1p)'
Ccur cur 0 1p
Bmid 0 mid i='(v(cur) - v(mid)) * (v(PHI2) > {vdd} / 2 ? 1m : 1p)'
Cmid mid 0 1p
Bprev 0 prev i='(v(mid) - v(prev)) * (v(PHI1) > {vdd} / 2 ? 1m : 1p)'
Cprev prev 0 1p

* carry of the previous input
Bcarry carry 0 v='(v(prev) < v(cur) ? (abs(v(cur)) >= 0.5 ? {carry_up} : {carry_small}) : {carry_down}) * (v(prev) - v(cur))'

* residue
Btarget target 0 v='v(PHI2) > {vdd} / 2 ? 4 * {scale} * (v(VINP) - v(VINN) - 0.0625 * ((v(X0) > {vdd} / 2 ? 1 : -1) + (v(X1) > {vdd} / 2 ? 1 : -1) + (v(X2) > {vdd} / 2 ? 1 : -1) + (v(X3) > {vdd} / 2 ? 1 : -1) + (v(X4) > {vdd} / 2 ? 1 : -1) + (v(X5) > {vdd} / 2 ? 1 : -1) + (v(X6) > {vdd} / 2 ? 1 : -1) + (v(X7) > {vdd} / 2 ? 1 : -1) + (v(X8) > {vdd} / 2 ? 1 : -1) + (v(X9) > {vdd} / 2 ? 1 : -1) + (v(X10) > {vdd} / 2 ? 1 : -1) + (v(X11) > {vdd} / 2 ? 1 : -1) + (v(X12) > {vdd} / 2 ? 1 : -1) + (v(X13) > {vdd} / 2 ? 1 : -1) + (v(X14) > {vdd} / 2 ? 1 : -1) + (v(X15) > {vdd} / 2 ? 1 : -1))) + v(carry) : 0'
Rsettle target residue 1k
Csettle residue 0 {tau / 1k}
Eoutp VOUTP 0 vol='v(VCM) + v(residue) / 2'
Eoutn VOUTN 0 vol='v(VCM) - v(residue) / 2'
Rbias IBIAS VSS 10k
Xresamp VSS cmfb
.ends

* resamp's CMFB nodes, which the transient benches start in their switched steady state
.subckt cmfb VSS
Cctrl ctrl VSS 1p
Vvbref vbref VSS 0.6
.ends
