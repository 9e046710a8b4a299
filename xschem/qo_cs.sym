v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vs dir=inout}
L 4 0 -60 0 -40 {}
T {vs} -10 -35 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} -10 23 0 0 0.2 0.2 {}
T {@symname} -60 -58 0 0 0.25 0.25 {}
T {@name} -60 -76 0 0 0.25 0.25 {}
