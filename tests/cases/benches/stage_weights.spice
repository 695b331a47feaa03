* Stand-in mdac for the weights benches: element i moves the differential output by -k_i times the
* reference its select picks, above 1 Hz, so pattern "every select low" less pattern "X_i high alone"
* is k_i. The deck sets k0 to k15. The outputs do not move in time, so only the .ac bench can use it.
.subckt mdac VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 PHI1D PHI1B PHI1ED PHI2D PHI2B VDD VSS
Rsump sump VCMI 10k
Rsumn sumn VCMI 10k
Crefp VREFP refp 1u
Rrefp refp 0 1meg
Crefn VREFN refn 1u
Rrefn refn 0 1meg
Bdiff diff 0 v='-({k0} * (v(X0) > {vdd} / 2 ? v(refp) : v(refn)) + {k1} * (v(X1) > {vdd} / 2 ? v(refp) : v(refn)) + {k2} * (v(X2) > {vdd} / 2 ? v(refp) : v(refn)) + {k3} * (v(X3) > {vdd} / 2 ? v(refp) : v(refn)) + {k4} * (v(X4) > {vdd} / 2 ? v(refp) : v(refn)) + {k5} * (v(X5) > {vdd} / 2 ? v(refp) : v(refn)) + {k6} * (v(X6) > {vdd} / 2 ? v(refp) : v(refn)) + {k7} * (v(X7) > {vdd} / 2 ? v(refp) : v(refn)) + {k8} * (v(X8) > {vdd} / 2 ? v(refp) : v(refn)) + {k9} * (v(X9) > {vdd} / 2 ? v(refp) : v(refn)) + {k10} * (v(X10) > {vdd} / 2 ? v(refp) : v(refn)) + {k11} * (v(X11) > {vdd} / 2 ? v(refp) : v(refn)) + {k12} * (v(X12) > {vdd} / 2 ? v(refp) : v(refn)) + {k13} * (v(X13) > {vdd} / 2 ? v(refp) : v(refn)) + {k14} * (v(X14) > {vdd} / 2 ? v(refp) : v(refn)) + {k15} * (v(X15) > {vdd} / 2 ? v(refp) : v(refn)))'
Eoutp VOUTP 0 vol='v(VCM) + v(diff) / 2'
Eoutn VOUTN 0 vol='v(VCM) - v(diff) / 2'
Xresamp VSS holds
Rbias IBIAS VSS 10k
* buffered clocks
Ephi1d PHI1D 0 PHI1 0 1
Ephi1b PHI1B 0 VDD PHI1 1
Ephi1ed PHI1ED 0 PHI1E 0 1
Ephi2d PHI2D 0 PHI2 0 1
Ephi2b PHI2B 0 VDD PHI2 1
.ends

* ctrl and vbref, the nodes the benches hold
.subckt holds VSS
Rctrl ctrl VSS 1k
Rvbref vbref VSS 1k
.ends
