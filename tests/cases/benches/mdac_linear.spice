* Stand-in mdac for the small-signal benches: kT/C on the summing nodes (10 kOhm, 1 pF) and on the
* outputs (10 kOhm into the bench's load and 2 pF), quiet bottom plates, and outputs that follow the
* reference pair times gain and VDD times supply above 1 Hz. The deck sets gain, supply, shiftp and shiftn.
* The buffered clock outputs follow the clock inputs.
.subckt mdac VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IBIAS PHI1 PHI1E PHI2 X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 PHI1D PHI1B PHI1ED PHI2D PHI2B VDD VSS
* buffered clocks
Ephi1d PHI1D VSS PHI1 VSS 1
Bphi1b PHI1B VSS v='{vdd} - v(PHI1, VSS)'
Ephi1ed PHI1ED VSS PHI1E VSS 1
Ephi2d PHI2D VSS PHI2 VSS 1
Bphi2b PHI2B VSS v='{vdd} - v(PHI2, VSS)'
Rsump sump VCMI 10k
Csump sump 0 1p
Rsumn sumn VCMI 10k
Csumn sumn 0 1p
Vbp0 bp0 0 0
Vbp1 bp1 0 0
Vbp2 bp2 0 0
Vbp3 bp3 0 0
Vbp4 bp4 0 0
Vbp5 bp5 0 0
Vbp6 bp6 0 0
Vbp7 bp7 0 0
Vbp8 bp8 0 0
Vbp9 bp9 0 0
Vbp10 bp10 0 0
Vbp11 bp11 0 0
Vbp12 bp12 0 0
Vbp13 bp13 0 0
Vbp14 bp14 0 0
Vbp15 bp15 0 0
Vbn0 bn0 0 0
Vbn1 bn1 0 0
Vbn2 bn2 0 0
Vbn3 bn3 0 0
Vbn4 bn4 0 0
Vbn5 bn5 0 0
Vbn6 bn6 0 0
Vbn7 bn7 0 0
Vbn8 bn8 0 0
Vbn9 bn9 0 0
Vbn10 bn10 0 0
Vbn11 bn11 0 0
Vbn12 bn12 0 0
Vbn13 bn13 0 0
Vbn14 bn14 0 0
Vbn15 bn15 0 0
Crefp VREFP refp 1u
Rrefp refp 0 1meg noisy=0
Crefn VREFN refn 1u
Rrefn refn 0 1meg noisy=0
Csupply VDD supplyac 1u
Rsupply supplyac 0 1meg noisy=0
Edrivep drivep 0 vol='v(VCM) + {shiftp} + 0.5 * ({gain} * (v(refp) - v(refn)) + {supply} * v(supplyac))'
Edriven driven 0 vol='v(VCM) + {shiftn} - 0.5 * ({gain} * (v(refp) - v(refn)) + {supply} * v(supplyac))'
Routp drivep VOUTP 10k
Coutp VOUTP 0 2p
Routn driven VOUTN 10k
Coutn VOUTN 0 2p
Xresamp VSS holds
Rbias IBIAS VSS 10k
.ends

* ctrl and vbref, the nodes the benches hold
.subckt holds VSS
Rctrl ctrl VSS 1k noisy=0
Rvbref vbref VSS 1k noisy=0
.ends
