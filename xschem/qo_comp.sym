v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} -10 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} -10 43 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vs dir=in}
L 4 -100 -30 -80 -30 {}
T {vs} -75 -35 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vref dir=in}
L 4 -100 -10 -80 -10 {}
T {vref} -75 -15 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pref dir=in}
L 4 -100 10 -80 10 {}
T {pref} -75 5 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=enb dir=in}
L 4 -100 30 -80 30 {}
T {enb} -75 25 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -5 0 1 0.2 0.2 {}
T {@symname} -80 -78 0 0 0.25 0.25 {}
T {@name} -80 -96 0 0 0.25 0.25 {}
