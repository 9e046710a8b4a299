v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} -10 43 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=IREF dir=inout}
L 4 -120 -30 -100 -30 {}
T {IREF} -95 -35 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VREF dir=in}
L 4 -120 -10 -100 -10 {}
T {VREF} -95 -15 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=EN dir=in}
L 4 -120 10 -100 10 {}
T {EN} -95 5 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=TRIM[4:0] dir=in}
L 4 -120 30 -100 30 {}
T {TRIM[4:0]} -95 25 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=IBIAS dir=out}
L 4 100 -10 120 -10 {}
T {IBIAS} 95 -15 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=VS dir=out}
L 4 100 10 120 10 {}
T {VS} 95 5 0 1 0.2 0.2 {}
T {@symname} -100 -78 0 0 0.25 0.25 {}
T {@name} -100 -96 0 0 0.25 0.25 {}
