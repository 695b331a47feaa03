v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 400 0 {}
L 4 400 0 400 140 {}
L 4 400 140 0 140 {}
L 4 0 140 0 0 {}
B 5 17.5 -22.5 22.5 -17.5 {name=SUMP dir=inout}
L 7 20 -20 20 0 {}
T {SUMP} 24 5 1 0 0.2 0.2 {}
B 5 37.5 -22.5 42.5 -17.5 {name=SUMN dir=inout}
L 7 40 -20 40 0 {}
T {SUMN} 44 5 1 0 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=BP0 dir=inout}
L 7 60 -20 60 0 {}
T {BP0} 64 5 1 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=BP1 dir=inout}
L 7 80 -20 80 0 {}
T {BP1} 84 5 1 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=BP2 dir=inout}
L 7 100 -20 100 0 {}
T {BP2} 104 5 1 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=BP3 dir=inout}
L 7 120 -20 120 0 {}
T {BP3} 124 5 1 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=BP4 dir=inout}
L 7 140 -20 140 0 {}
T {BP4} 144 5 1 0 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=BP5 dir=inout}
L 7 160 -20 160 0 {}
T {BP5} 164 5 1 0 0.2 0.2 {}
B 5 177.5 -22.5 182.5 -17.5 {name=BP6 dir=inout}
L 7 180 -20 180 0 {}
T {BP6} 184 5 1 0 0.2 0.2 {}
B 5 197.5 -22.5 202.5 -17.5 {name=BP7 dir=inout}
L 7 200 -20 200 0 {}
T {BP7} 204 5 1 0 0.2 0.2 {}
B 5 217.5 -22.5 222.5 -17.5 {name=BP8 dir=inout}
L 7 220 -20 220 0 {}
T {BP8} 224 5 1 0 0.2 0.2 {}
B 5 237.5 -22.5 242.5 -17.5 {name=BP9 dir=inout}
L 7 240 -20 240 0 {}
T {BP9} 244 5 1 0 0.2 0.2 {}
B 5 257.5 -22.5 262.5 -17.5 {name=BP10 dir=inout}
L 7 260 -20 260 0 {}
T {BP10} 264 5 1 0 0.2 0.2 {}
B 5 277.5 -22.5 282.5 -17.5 {name=BP11 dir=inout}
L 7 280 -20 280 0 {}
T {BP11} 284 5 1 0 0.2 0.2 {}
B 5 297.5 -22.5 302.5 -17.5 {name=BP12 dir=inout}
L 7 300 -20 300 0 {}
T {BP12} 304 5 1 0 0.2 0.2 {}
B 5 317.5 -22.5 322.5 -17.5 {name=BP13 dir=inout}
L 7 320 -20 320 0 {}
T {BP13} 324 5 1 0 0.2 0.2 {}
B 5 337.5 -22.5 342.5 -17.5 {name=BP14 dir=inout}
L 7 340 -20 340 0 {}
T {BP14} 344 5 1 0 0.2 0.2 {}
B 5 357.5 -22.5 362.5 -17.5 {name=BP15 dir=inout}
L 7 360 -20 360 0 {}
T {BP15} 364 5 1 0 0.2 0.2 {}
B 5 377.5 -22.5 382.5 -17.5 {name=BN0 dir=inout}
L 7 380 -20 380 0 {}
T {BN0} 384 5 1 0 0.2 0.2 {}
B 5 17.5 157.5 22.5 162.5 {name=BN1 dir=inout}
L 7 20 140 20 160 {}
T {BN1} 16 135 3 0 0.2 0.2 {}
B 5 37.5 157.5 42.5 162.5 {name=BN2 dir=inout}
L 7 40 140 40 160 {}
T {BN2} 36 135 3 0 0.2 0.2 {}
B 5 57.5 157.5 62.5 162.5 {name=BN3 dir=inout}
L 7 60 140 60 160 {}
T {BN3} 56 135 3 0 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=BN4 dir=inout}
L 7 80 140 80 160 {}
T {BN4} 76 135 3 0 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=BN5 dir=inout}
L 7 100 140 100 160 {}
T {BN5} 96 135 3 0 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=BN6 dir=inout}
L 7 120 140 120 160 {}
T {BN6} 116 135 3 0 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=BN7 dir=inout}
L 7 140 140 140 160 {}
T {BN7} 136 135 3 0 0.2 0.2 {}
B 5 157.5 157.5 162.5 162.5 {name=BN8 dir=inout}
L 7 160 140 160 160 {}
T {BN8} 156 135 3 0 0.2 0.2 {}
B 5 177.5 157.5 182.5 162.5 {name=BN9 dir=inout}
L 7 180 140 180 160 {}
T {BN9} 176 135 3 0 0.2 0.2 {}
B 5 197.5 157.5 202.5 162.5 {name=BN10 dir=inout}
L 7 200 140 200 160 {}
T {BN10} 196 135 3 0 0.2 0.2 {}
B 5 217.5 157.5 222.5 162.5 {name=BN11 dir=inout}
L 7 220 140 220 160 {}
T {BN11} 216 135 3 0 0.2 0.2 {}
B 5 237.5 157.5 242.5 162.5 {name=BN12 dir=inout}
L 7 240 140 240 160 {}
T {BN12} 236 135 3 0 0.2 0.2 {}
B 5 257.5 157.5 262.5 162.5 {name=BN13 dir=inout}
L 7 260 140 260 160 {}
T {BN13} 256 135 3 0 0.2 0.2 {}
B 5 277.5 157.5 282.5 162.5 {name=BN14 dir=inout}
L 7 280 140 280 160 {}
T {BN14} 276 135 3 0 0.2 0.2 {}
B 5 297.5 157.5 302.5 162.5 {name=BN15 dir=inout}
L 7 300 140 300 160 {}
T {BN15} 296 135 3 0 0.2 0.2 {}
B 5 317.5 157.5 322.5 162.5 {name=FP dir=inout}
L 7 320 140 320 160 {}
T {FP} 316 135 3 0 0.2 0.2 {}
B 5 337.5 157.5 342.5 162.5 {name=FN dir=inout}
L 7 340 140 340 160 {}
T {FN} 336 135 3 0 0.2 0.2 {}
B 5 357.5 157.5 362.5 162.5 {name=VSS dir=inout}
L 7 360 140 360 160 {}
T {VSS} 356 135 3 0 0.2 0.2 {}
T {@symname} 200 60 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 200 82 0 0 0.2 0.2 {hcenter=true vcenter=true}
