v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 220 0 {}
L 4 220 0 220 140 {}
L 4 220 140 0 140 {}
L 4 0 140 0 0 {}
B 5 -22.5 17.5 -17.5 22.5 {name=INP dir=in}
L 4 -20 20 0 20 {}
T {INP} 5 16 0 0 0.2 0.2 {}
B 5 -22.5 37.5 -17.5 42.5 {name=INN dir=in}
L 4 -20 40 0 40 {}
T {INN} 5 36 0 0 0.2 0.2 {}
B 5 237.5 17.5 242.5 22.5 {name=OUTP dir=out}
L 4 220 20 240 20 {}
T {OUTP} 215 16 0 1 0.2 0.2 {}
B 5 237.5 37.5 242.5 42.5 {name=OUTN dir=out}
L 4 220 40 240 40 {}
T {OUTN} 215 36 0 1 0.2 0.2 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VCM dir=in}
L 4 -20 60 0 60 {}
T {VCM} 5 56 0 0 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=IBIAS dir=in}
L 4 -20 80 0 80 {}
T {IBIAS} 5 76 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=PHI1 dir=in}
L 4 -20 100 0 100 {}
T {PHI1} 5 96 0 0 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=PHI2 dir=in}
L 4 -20 120 0 120 {}
T {PHI2} 5 116 0 0 0.2 0.2 {}
B 5 17.5 -22.5 22.5 -17.5 {name=VDD dir=inout}
L 7 20 -20 20 0 {}
T {VDD} 24 5 1 0 0.2 0.2 {}
B 5 17.5 157.5 22.5 162.5 {name=VSS dir=inout}
L 7 20 140 20 160 {}
T {VSS} 16 135 3 0 0.2 0.2 {}
T {@symname} 110 60 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 110 82 0 0 0.2 0.2 {hcenter=true vcenter=true}
