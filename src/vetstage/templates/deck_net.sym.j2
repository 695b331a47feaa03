v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=noconn
format="* @#0:net_name is driven in the deck"
template="name=d1"
}
V {}
S {}
E {}
B 5 -1.25 -1.25 1.25 1.25 {name=p dir=inout}
A 4 0 0 3 0 360 {}
