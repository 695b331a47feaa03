* Stand-in mdac for the power bench: a known current from each supply, and an ideal residue of gain 4 in phase 2.
* The deck sets i_vdd, i_clock (drawn from VDD in proportion to PHI2), i_vrefp, i_vrefn, i_vcm and i_vcmi
* (a negative current sinks), i_pulse (drawn from VDD from pulse_from to pulse_to), shiftp and shiftn (added to
* VOUTP and VOUTN), drift (a common-mode ramp in V/s), and kick and second_kick, common-mode steps at
* kick_at and second_kick_at. Its buffered clocks follow the inputs, PHI1ED phi1ed_delay after PHI1E,
* and gate_late later still while PHI1E falls between late_from and late_to.
.subckt mdac VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ PHI1D PHI1B PHI1ED PHI2D PHI2B VDD VSS
Ivdd VDD VSS {i_vdd}
Bclock VDD VSS i='{i_clock} * v(PHI2) / {vdd}'
Bpulse VDD VSS i='time > {pulse_from} && time < {pulse_to} ? {i_pulse} : 0'
Ivrefp VREFP VSS {i_vrefp}
Ivrefn VREFN VSS {i_vrefn}
Ivcm VCM VSS {i_vcm}
Ivcmi VCMI VSS {i_vcmi}
Rbias IBIAS VSS 10k
Bresidue residue 0 v='v(PHI2) > {vdd} / 2 ? 4 * (v(VINP) - v(VINN) - 0.0625 * ((v(X0) > {vdd} / 2 ? 1 : -1) + (v(X1) > {vdd} / 2 ? 1 : -1) + (v(X2) > {vdd} / 2 ? 1 : -1) + (v(X3) > {vdd} / 2 ? 1 : -1) + (v(X4) > {vdd} / 2 ? 1 : -1) + (v(X5) > {vdd} / 2 ? 1 : -1) + (v(X6) > {vdd} / 2 ? 1 : -1) + (v(X7) > {vdd} / 2 ? 1 : -1) + (v(X8) > {vdd} / 2 ? 1 : -1) + (v(X9) > {vdd} / 2 ? 1 : -1) + (v(X10) > {vdd} / 2 ? 1 : -1) + (v(X11) > {vdd} / 2 ? 1 : -1) + (v(X12) > {vdd} / 2 ? 1 : -1) + (v(X13) > {vdd} / 2 ? 1 : -1) + (v(X14) > {vdd} / 2 ? 1 : -1) + (v(X15) > {vdd} / 2 ? 1 : -1))) : 0'
Bcommon common 0 v='v(VCM) + {drift} * time + (time > {kick_at} ? {kick} : 0) + (time > {second_kick_at} ? {second_kick} : 0)'
Eoutp VOUTP 0 vol='v(common) + {shiftp} + v(residue) / 2'
Eoutn VOUTN 0 vol='v(common) + {shiftn} - v(residue) / 2'
Xresamp VSS cmfb

* buffered clocks, the summing-node switch gate through an ideal delay line
Ephi1d PHI1D 0 PHI1 0 1
Bphi1b PHI1B 0 v='{vdd} - v(PHI1)'
Ephi1e early 0 PHI1E 0 1
Tphi1e early 0 prompt 0 Z0=50 TD={phi1ed_delay}
Rphi1e prompt 0 50
Tphi1el early 0 late 0 Z0=50 TD={phi1ed_delay + gate_late}
Rphi1el late 0 50
Bphi1ed PHI1ED 0 v='time > {late_from} && time < {late_to} ? v(late) : v(prompt)'
Ephi2d PHI2D 0 PHI2 0 1
Bphi2b PHI2B 0 v='{vdd} - v(PHI2)'
.ends

* resamp's CMFB nodes, which the transient benches start in their switched steady state
.subckt cmfb VSS
Cctrl ctrl VSS 1p
Vvbref vbref VSS 0.6
.ends
