v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} -10 -35 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} -10 23 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
L 4 -100 0 -80 0 {}
T {en} -75 -5 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=enb dir=out}
L 4 80 0 100 0 {}
T {enb} 75 -5 0 1 0.2 0.2 {}
T {@symname} -80 -58 0 0 0.25 0.25 {}
T {@name} -80 -76 0 0 0.25 0.25 {}
