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
L 4 200 0 200 320 {}
L 4 200 320 0 320 {}
L 4 0 320 0 0 {}
B 5 -22.5 17.5 -17.5 22.5 {name=VINP dir=in}
L 4 -20 20 0 20 {}
T {VINP} 5 16 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=VINN dir=in}
L 4 -20 40 0 40 {}
T {VINN} 5 36 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VREFP dir=in}
L 4 -20 60 0 60 {}
T {VREFP} 5 56 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=VREFN dir=in}
L 4 -20 80 0 80 {}
T {VREFN} 5 76 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VCM dir=in}
L 4 -20 100 0 100 {}
T {VCM} 5 96 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=PHI1 dir=in}
L 4 -20 120 0 120 {}
T {PHI1} 5 116 0 0 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=PHI1B dir=in}
L 4 -20 140 0 140 {}
T {PHI1B} 5 136 0 0 0.2 0.2 {}
B 5 -22.5 157.5 -17.5 162.5 {name=PHI1E dir=in}
L 4 -20 160 0 160 {}
T {PHI1E} 5 156 0 0 0.2 0.2 {}
B 5 -22.5 177.5 -17.5 182.5 {name=PHI2 dir=in}
L 4 -20 180 0 180 {}
T {PHI2} 5 176 0 0 0.2 0.2 {}
B 5 -22.5 197.5 -17.5 202.5 {name=PHI2B dir=in}
L 4 -20 200 0 200 {}
T {PHI2B} 5 196 0 0 0.2 0.2 {}
B 5 217.5 17.5 222.5 22.5 {name=D0 dir=out}
L 4 200 20 220 20 {}
T {D0} 195 16 0 1 0.2 0.2 {}
B 5 217.5 37.5 222.5 42.5 {name=D1 dir=out}
L 4 200 40 220 40 {}
T {D1} 195 36 0 1 0.2 0.2 {}
B 5 217.5 57.5 222.5 62.5 {name=D2 dir=out}
L 4 200 60 220 60 {}
T {D2} 195 56 0 1 0.2 0.2 {}
B 5 217.5 77.5 222.5 82.5 {name=D3 dir=out}
L 4 200 80 220 80 {}
T {D3} 195 76 0 1 0.2 0.2 {}
B 5 217.5 97.5 222.5 102.5 {name=D4 dir=out}
L 4 200 100 220 100 {}
T {D4} 195 96 0 1 0.2 0.2 {}
B 5 217.5 117.5 222.5 122.5 {name=D5 dir=out}
L 4 200 120 220 120 {}
T {D5} 195 116 0 1 0.2 0.2 {}
B 5 217.5 137.5 222.5 142.5 {name=D6 dir=out}
L 4 200 140 220 140 {}
T {D6} 195 136 0 1 0.2 0.2 {}
B 5 217.5 157.5 222.5 162.5 {name=D7 dir=out}
L 4 200 160 220 160 {}
T {D7} 195 156 0 1 0.2 0.2 {}
B 5 217.5 177.5 222.5 182.5 {name=D8 dir=out}
L 4 200 180 220 180 {}
T {D8} 195 176 0 1 0.2 0.2 {}
B 5 217.5 197.5 222.5 202.5 {name=D9 dir=out}
L 4 200 200 220 200 {}
T {D9} 195 196 0 1 0.2 0.2 {}
B 5 217.5 217.5 222.5 222.5 {name=D10 dir=out}
L 4 200 220 220 220 {}
T {D10} 195 216 0 1 0.2 0.2 {}
B 5 217.5 237.5 222.5 242.5 {name=D11 dir=out}
L 4 200 240 220 240 {}
T {D11} 195 236 0 1 0.2 0.2 {}
B 5 217.5 257.5 222.5 262.5 {name=D12 dir=out}
L 4 200 260 220 260 {}
T {D12} 195 256 0 1 0.2 0.2 {}
B 5 217.5 277.5 222.5 282.5 {name=D13 dir=out}
L 4 200 280 220 280 {}
T {D13} 195 276 0 1 0.2 0.2 {}
B 5 217.5 297.5 222.5 302.5 {name=D14 dir=out}
L 4 200 300 220 300 {}
T {D14} 195 296 0 1 0.2 0.2 {}
B 5 17.5 -22.5 22.5 -17.5 {name=VDD dir=inout}
L 7 20 -20 20 0 {}
T {VDD} 24 5 1 0 0.2 0.2 {}
B 5 17.5 337.5 22.5 342.5 {name=VSS dir=inout}
L 7 20 320 20 340 {}
T {VSS} 16 315 3 0 0.2 0.2 {}
T {@symname} 100 150 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 100 172 0 0 0.2 0.2 {hcenter=true vcenter=true}
