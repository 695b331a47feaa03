v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 240 0 {}
L 4 240 0 240 220 {}
L 4 240 220 0 220 {}
L 4 0 220 0 0 {}
B 5 -22.5 17.5 -17.5 22.5 {name=VINP dir=in}
L 4 -20 20 0 20 {}
T {VINP} 5 16 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=VINN dir=in}
L 4 -20 40 0 40 {}
T {VINN} 5 36 0 0 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=REFP dir=in}
L 4 -20 60 0 60 {}
T {REFP} 5 56 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=REFN dir=in}
L 4 -20 80 0 80 {}
T {REFN} 5 76 0 0 0.2 0.2 {}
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
B 5 257.5 17.5 262.5 22.5 {name=D dir=out}
L 4 240 20 260 20 {}
T {D} 235 16 0 1 0.2 0.2 {}
B 5 17.5 -22.5 22.5 -17.5 {name=VDD dir=inout}
L 7 20 -20 20 0 {}
T {VDD} 24 5 1 0 0.2 0.2 {}
B 5 17.5 237.5 22.5 242.5 {name=VSS dir=inout}
L 7 20 220 20 240 {}
T {VSS} 16 215 3 0 0.2 0.2 {}
T {@symname} 120 100 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 120 122 0 0 0.2 0.2 {hcenter=true vcenter=true}
