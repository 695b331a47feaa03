v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 200 0 {}
L 4 200 0 200 540 {}
L 4 200 540 0 540 {}
L 4 0 540 0 0 {}
B 5 -22.5 17.5 -17.5 22.5 {name=VINP dir=in}
L 4 -20 20 0 20 {}
T {VINP} 5 16 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=VINN dir=in}
L 4 -20 40 0 40 {}
T {VINN} 5 36 0 0 0.2 0.2 {}
B 5 217.5 17.5 222.5 22.5 {name=VOUTP dir=out}
L 4 200 20 220 20 {}
T {VOUTP} 195 16 0 1 0.2 0.2 {}
B 5 217.5 37.5 222.5 42.5 {name=VOUTN dir=out}
L 4 200 40 220 40 {}
T {VOUTN} 195 36 0 1 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VREFP dir=in}
L 4 -20 60 0 60 {}
T {VREFP} 5 56 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=VREFN dir=in}
L 4 -20 80 0 80 {}
T {VREFN} 5 76 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VCM dir=in}
L 4 -20 100 0 100 {}
T {VCM} 5 96 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=VCMI dir=in}
L 4 -20 120 0 120 {}
T {VCMI} 5 116 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=IBIAS dir=in}
L 4 -20 140 0 140 {}
T {IBIAS} 5 136 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=PHI1 dir=in}
L 4 -20 160 0 160 {}
T {PHI1} 5 156 0 0 0.2 0.2 {}
B 5 -22.5 177.5 -17.5 182.5 {name=PHI1E dir=in}
L 4 -20 180 0 180 {}
T {PHI1E} 5 176 0 0 0.2 0.2 {}
B 5 -22.5 197.5 -17.5 202.5 {name=PHI2 dir=in}
L 4 -20 200 0 200 {}
T {PHI2} 5 196 0 0 0.2 0.2 {}
B 5 -22.5 217.5 -17.5 222.5 {name=X0 dir=in}
L 4 -20 220 0 220 {}
T {X0} 5 216 0 0 0.2 0.2 {}
B 5 -22.5 237.5 -17.5 242.5 {name=X1 dir=in}
L 4 -20 240 0 240 {}
T {X1} 5 236 0 0 0.2 0.2 {}
B 5 -22.5 257.5 -17.5 262.5 {name=X2 dir=in}
L 4 -20 260 0 260 {}
T {X2} 5 256 0 0 0.2 0.2 {}
B 5 -22.5 277.5 -17.5 282.5 {name=X3 dir=in}
L 4 -20 280 0 280 {}
T {X3} 5 276 0 0 0.2 0.2 {}
B 5 -22.5 297.5 -17.5 302.5 {name=X4 dir=in}
L 4 -20 300 0 300 {}
T {X4} 5 296 0 0 0.2 0.2 {}
B 5 -22.5 317.5 -17.5 322.5 {name=X5 dir=in}
L 4 -20 320 0 320 {}
T {X5} 5 316 0 0 0.2 0.2 {}
B 5 -22.5 337.5 -17.5 342.5 {name=X6 dir=in}
L 4 -20 340 0 340 {}
T {X6} 5 336 0 0 0.2 0.2 {}
B 5 -22.5 357.5 -17.5 362.5 {name=X7 dir=in}
L 4 -20 360 0 360 {}
T {X7} 5 356 0 0 0.2 0.2 {}
B 5 -22.5 377.5 -17.5 382.5 {name=X8 dir=in}
L 4 -20 380 0 380 {}
T {X8} 5 376 0 0 0.2 0.2 {}
B 5 -22.5 397.5 -17.5 402.5 {name=X9 dir=in}
L 4 -20 400 0 400 {}
T {X9} 5 396 0 0 0.2 0.2 {}
B 5 -22.5 417.5 -17.5 422.5 {name=X10 dir=in}
L 4 -20 420 0 420 {}
T {X10} 5 416 0 0 0.2 0.2 {}
B 5 -22.5 437.5 -17.5 442.5 {name=X11 dir=in}
L 4 -20 440 0 440 {}
T {X11} 5 436 0 0 0.2 0.2 {}
B 5 -22.5 457.5 -17.5 462.5 {name=X12 dir=in}
L 4 -20 460 0 460 {}
T {X12} 5 456 0 0 0.2 0.2 {}
B 5 -22.5 477.5 -17.5 482.5 {name=X13 dir=in}
L 4 -20 480 0 480 {}
T {X13} 5 476 0 0 0.2 0.2 {}
B 5 -22.5 497.5 -17.5 502.5 {name=X14 dir=in}
L 4 -20 500 0 500 {}
T {X14} 5 496 0 0 0.2 0.2 {}
B 5 -22.5 517.5 -17.5 522.5 {name=X15 dir=in}
L 4 -20 520 0 520 {}
T {X15} 5 516 0 0 0.2 0.2 {}
B 5 217.5 57.5 222.5 62.5 {name=PHI1D dir=out}
L 4 200 60 220 60 {}
T {PHI1D} 195 56 0 1 0.2 0.2 {}
B 5 217.5 77.5 222.5 82.5 {name=PHI1B dir=out}
L 4 200 80 220 80 {}
T {PHI1B} 195 76 0 1 0.2 0.2 {}
B 5 217.5 97.5 222.5 102.5 {name=PHI1ED dir=out}
L 4 200 100 220 100 {}
T {PHI1ED} 195 96 0 1 0.2 0.2 {}
B 5 217.5 117.5 222.5 122.5 {name=PHI2D dir=out}
L 4 200 120 220 120 {}
T {PHI2D} 195 116 0 1 0.2 0.2 {}
B 5 217.5 137.5 222.5 142.5 {name=PHI2B dir=out}
L 4 200 140 220 140 {}
T {PHI2B} 195 136 0 1 0.2 0.2 {}
B 5 17.5 -22.5 22.5 -17.5 {name=VDD dir=inout}
L 7 20 -20 20 0 {}
T {VDD} 24 5 1 0 0.2 0.2 {}
B 5 17.5 557.5 22.5 562.5 {name=VSS dir=inout}
L 7 20 540 20 560 {}
T {VSS} 16 535 3 0 0.2 0.2 {}
T {@symname} 100 260 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 100 282 0 0 0.2 0.2 {hcenter=true vcenter=true}
