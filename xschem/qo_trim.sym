v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} -10 83 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=iref dir=inout}
L 4 -100 -70 -80 -70 {}
T {iref} -75 -75 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=pref dir=out}
L 4 80 -20 100 -20 {}
T {pref} 75 -25 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=t4 dir=in}
L 4 -100 -30 -80 -30 {}
T {t4} -75 -35 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=t3 dir=in}
L 4 -100 -10 -80 -10 {}
T {t3} -75 -15 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=t2 dir=in}
L 4 -100 10 -80 10 {}
T {t2} -75 5 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=t1 dir=in}
L 4 -100 30 -80 30 {}
T {t1} -75 25 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=t0 dir=in}
L 4 -100 50 -80 50 {}
T {t0} -75 45 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=enb dir=in}
L 4 -100 70 -80 70 {}
T {enb} -75 65 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vs dir=out}
L 4 80 20 100 20 {}
T {vs} 75 15 0 1 0.2 0.2 {}
T {@symname} -80 -118 0 0 0.25 0.25 {}
T {@name} -80 -136 0 0 0.25 0.25 {}
