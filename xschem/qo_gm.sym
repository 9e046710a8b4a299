v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} -10 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} -10 63 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vs dir=in}
L 4 -100 -40 -80 -40 {}
T {vs} -75 -45 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vref dir=in}
L 4 -100 -20 -80 -20 {}
T {vref} -75 -25 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pref dir=in}
L 4 -100 0 -80 0 {}
T {pref} -75 -5 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
L 4 -100 20 -80 20 {}
T {en} -75 15 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=enb dir=in}
L 4 -100 40 -80 40 {}
T {enb} -75 35 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ibias dir=out}
L 4 80 0 100 0 {}
T {ibias} 75 -5 0 1 0.2 0.2 {}
T {@symname} -80 -98 0 0 0.25 0.25 {}
T {@name} -80 -116 0 0 0.25 0.25 {}
