v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {always-on units} -40 -160 0 0 0.4 0.4 {}
T {dummies} -40 240 0 0 0.4 0.4 {}
T {bit 0, 1 unit} 280 -160 0 0 0.4 0.4 {}
T {bit 0 inverter} 280 440 0 0 0.3 0.3 {}
T {bit 1, 2 units} 600 -160 0 0 0.4 0.4 {}
T {bit 1 inverter} 600 440 0 0 0.3 0.3 {}
T {bit 2, 4 units} 920 -160 0 0 0.4 0.4 {}
T {bit 2 inverter} 920 440 0 0 0.3 0.3 {}
T {bit 3, 8 units} 1240 -160 0 0 0.4 0.4 {}
T {bit 3 inverter} 1240 440 0 0 0.3 0.3 {}
T {bit 4, 16 units} 1560 -160 0 0 0.4 0.4 {}
T {bit 4 inverter} 1560 440 0 0 0.3 0.3 {}
T {cascode and enable switch} 1920 40 0 0 0.4 0.4 {}
T {dump cascode} 2240 240 0 0 0.4 0.4 {}
T {dump enable switch} 2360 500 0 0 0.3 0.3 {}
T {reference diode and cascode} 2600 -160 0 0 0.4 0.4 {}
N -20 -60 -40 -60 {lab=pref}
N 20 -90 20 -110 {lab=vdd}
N 20 -30 20 -10 {lab=sum}
N 20 -60 130 -60 {lab=vdd}
N -20 340 -40 340 {lab=vdd}
N 20 310 20 290 {lab=vdd}
N 20 370 20 390 {lab=vdd}
N 20 340 130 340 {lab=vdd}
N 300 -60 280 -60 {lab=pref}
N 340 -90 340 -110 {lab=vdd}
N 340 -30 340 40 {lab=d0}
N 340 -60 450 -60 {lab=vdd}
N 300 140 280 140 {lab=tb0}
N 340 40 340 110 {lab=d0}
N 340 170 340 190 {lab=sum}
N 340 140 450 140 {lab=vdd}
N 300 340 280 340 {lab=t0}
N 340 310 340 290 {lab=d0}
N 340 370 340 390 {lab=dump}
N 340 340 450 340 {lab=vdd}
N 300 540 280 540 {lab=t0}
N 340 510 340 490 {lab=vdd}
N 340 570 340 640 {lab=tb0}
N 340 540 450 540 {lab=vdd}
N 300 740 280 740 {lab=t0}
N 340 640 340 710 {lab=tb0}
N 340 770 340 790 {lab=vss}
N 340 740 450 740 {lab=vss}
N 620 -60 600 -60 {lab=pref}
N 660 -90 660 -110 {lab=vdd}
N 660 -30 660 40 {lab=d1}
N 660 -60 770 -60 {lab=vdd}
N 620 140 600 140 {lab=tb1}
N 660 40 660 110 {lab=d1}
N 660 170 660 190 {lab=sum}
N 660 140 770 140 {lab=vdd}
N 620 340 600 340 {lab=t1}
N 660 310 660 290 {lab=d1}
N 660 370 660 390 {lab=dump}
N 660 340 770 340 {lab=vdd}
N 620 540 600 540 {lab=t1}
N 660 510 660 490 {lab=vdd}
N 660 570 660 640 {lab=tb1}
N 660 540 770 540 {lab=vdd}
N 620 740 600 740 {lab=t1}
N 660 640 660 710 {lab=tb1}
N 660 770 660 790 {lab=vss}
N 660 740 770 740 {lab=vss}
N 940 -60 920 -60 {lab=pref}
N 980 -90 980 -110 {lab=vdd}
N 980 -30 980 40 {lab=d2}
N 980 -60 1090 -60 {lab=vdd}
N 940 140 920 140 {lab=tb2}
N 980 40 980 110 {lab=d2}
N 980 170 980 190 {lab=sum}
N 980 140 1090 140 {lab=vdd}
N 940 340 920 340 {lab=t2}
N 980 310 980 290 {lab=d2}
N 980 370 980 390 {lab=dump}
N 980 340 1090 340 {lab=vdd}
N 940 540 920 540 {lab=t2}
N 980 510 980 490 {lab=vdd}
N 980 570 980 640 {lab=tb2}
N 980 540 1090 540 {lab=vdd}
N 940 740 920 740 {lab=t2}
N 980 640 980 710 {lab=tb2}
N 980 770 980 790 {lab=vss}
N 980 740 1090 740 {lab=vss}
N 1260 -60 1240 -60 {lab=pref}
N 1300 -90 1300 -110 {lab=vdd}
N 1300 -30 1300 40 {lab=d3}
N 1300 -60 1410 -60 {lab=vdd}
N 1260 140 1240 140 {lab=tb3}
N 1300 40 1300 110 {lab=d3}
N 1300 170 1300 190 {lab=sum}
N 1300 140 1410 140 {lab=vdd}
N 1260 340 1240 340 {lab=t3}
N 1300 310 1300 290 {lab=d3}
N 1300 370 1300 390 {lab=dump}
N 1300 340 1410 340 {lab=vdd}
N 1260 540 1240 540 {lab=t3}
N 1300 510 1300 490 {lab=vdd}
N 1300 570 1300 640 {lab=tb3}
N 1300 540 1410 540 {lab=vdd}
N 1260 740 1240 740 {lab=t3}
N 1300 640 1300 710 {lab=tb3}
N 1300 770 1300 790 {lab=vss}
N 1300 740 1410 740 {lab=vss}
N 1580 -60 1560 -60 {lab=pref}
N 1620 -90 1620 -110 {lab=vdd}
N 1620 -30 1620 40 {lab=d4}
N 1620 -60 1730 -60 {lab=vdd}
N 1580 140 1560 140 {lab=tb4}
N 1620 40 1620 110 {lab=d4}
N 1620 170 1620 190 {lab=sum}
N 1620 140 1730 140 {lab=vdd}
N 1580 340 1560 340 {lab=t4}
N 1620 310 1620 290 {lab=d4}
N 1620 370 1620 390 {lab=dump}
N 1620 340 1730 340 {lab=vdd}
N 1580 540 1560 540 {lab=t4}
N 1620 510 1620 490 {lab=vdd}
N 1620 570 1620 640 {lab=tb4}
N 1620 540 1730 540 {lab=vdd}
N 1580 740 1560 740 {lab=t4}
N 1620 640 1620 710 {lab=tb4}
N 1620 770 1620 790 {lab=vss}
N 1620 740 1730 740 {lab=vss}
N 1940 140 1920 140 {lab=iref}
N 1980 110 1980 90 {lab=sum}
N 1980 170 1980 240 {lab=out}
N 1980 140 2090 140 {lab=vdd}
N 1940 340 1920 340 {lab=enb}
N 1980 240 1980 310 {lab=out}
N 1980 370 1980 390 {lab=vs}
N 1980 340 2090 340 {lab=vdd}
N 2260 340 2240 340 {lab=iref}
N 2300 310 2300 290 {lab=dump}
N 2300 370 2300 390 {lab=dumpd}
N 2300 390 2300 410 {lab=dumpd}
N 2260 440 2240 440 {lab=enb}
N 2300 470 2300 490 {lab=vss}
N 2300 440 2410 440 {lab=vdd}
N 2300 340 2410 340 {lab=vdd}
N 280 540 280 640 {lab=t0}
N 280 640 280 740 {lab=t0}
N 600 540 600 640 {lab=t1}
N 600 640 600 740 {lab=t1}
N 920 540 920 640 {lab=t2}
N 920 640 920 740 {lab=t2}
N 1240 540 1240 640 {lab=t3}
N 1240 640 1240 740 {lab=t3}
N 1560 540 1560 640 {lab=t4}
N 1560 640 1560 740 {lab=t4}
N 2620 -60 2600 -60 {lab=pref}
N 2660 -90 2660 -110 {lab=vdd}
N 2660 -30 2660 40 {lab=pref}
N 2660 -60 2770 -60 {lab=vdd}
N 2620 140 2600 140 {lab=iref}
N 2660 40 2660 110 {lab=pref}
N 2660 170 2660 190 {lab=iref}
N 2660 140 2770 140 {lab=vdd}
C {devices/iopin.sym} -400 -120 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -80 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -40 0 1 {name=p3 lab=iref}
C {devices/opin.sym} 3000 -80 0 0 {name=p4 lab=pref}
C {devices/ipin.sym} -400 40 0 0 {name=p5 lab=t4}
C {devices/ipin.sym} -400 80 0 0 {name=p6 lab=t3}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=t2}
C {devices/ipin.sym} -400 160 0 0 {name=p8 lab=t1}
C {devices/ipin.sym} -400 200 0 0 {name=p9 lab=t0}
C {devices/ipin.sym} -400 240 0 0 {name=p10 lab=enb}
C {devices/opin.sym} 3000 -120 0 0 {name=p11 lab=vs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=Mu0[45:0]
L=20
W=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 340 0 0 {name=Mud[1:0]
L=20
W=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -60 0 0 {name=Mu1
L=20
W=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 140 0 0 {name=Mson0
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 340 0 0 {name=Msoff0
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 540 0 0 {name=Mip0
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 740 0 0 {name=Min0
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -60 0 0 {name=Mu2[1:0]
L=20
W=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 140 0 0 {name=Mson1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 340 0 0 {name=Msoff1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 540 0 0 {name=Mip1
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 740 0 0 {name=Min1
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -60 0 0 {name=Mu3[3:0]
L=20
W=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 140 0 0 {name=Mson2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 340 0 0 {name=Msoff2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 540 0 0 {name=Mip2
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 740 0 0 {name=Min2
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -60 0 0 {name=Mu4[7:0]
L=20
W=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 140 0 0 {name=Mson3
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 340 0 0 {name=Msoff3
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 540 0 0 {name=Mip3
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 740 0 0 {name=Min3
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -60 0 0 {name=Mu5[15:0]
L=20
W=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 140 0 0 {name=Mson4
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 340 0 0 {name=Msoff4
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 540 0 0 {name=Mip4
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 740 0 0 {name=Min4
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 140 0 0 {name=Mc[4:0]
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 340 0 0 {name=Men
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 340 0 0 {name=Mcd[2:0]
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l1 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l3 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 130 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 340 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 390 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 340 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l9 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 -60 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 140 0 0 {name=l12 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 340 190 0 1 {name=l13 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 450 140 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 340 0 0 {name=l15 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 340 290 0 1 {name=l16 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 340 390 0 1 {name=l17 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 450 340 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 490 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 540 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 790 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 740 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l23 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 660 -110 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 -60 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 140 0 0 {name=l26 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 660 190 0 1 {name=l27 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 770 140 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 340 0 0 {name=l29 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 660 290 0 1 {name=l30 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 660 390 0 1 {name=l31 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 770 340 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 490 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 540 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 790 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 740 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l37 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 980 -110 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1090 -60 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 140 0 0 {name=l40 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 980 190 0 1 {name=l41 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1090 140 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 340 0 0 {name=l43 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 980 290 0 1 {name=l44 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 980 390 0 1 {name=l45 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1090 340 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 490 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1090 540 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 790 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1090 740 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -60 0 0 {name=l51 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1300 -110 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1410 -60 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 140 0 0 {name=l54 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l55 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1410 140 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 340 0 0 {name=l57 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l58 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1300 390 0 1 {name=l59 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1410 340 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 490 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1410 540 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 790 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1410 740 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -60 0 0 {name=l65 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 -60 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 140 0 0 {name=l68 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l69 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1730 140 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 340 0 0 {name=l71 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l72 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l73 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1730 340 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 540 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1730 740 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 140 0 0 {name=l79 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1980 90 0 1 {name=l80 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2090 140 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 340 0 0 {name=l82 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1980 390 0 1 {name=l83 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 2090 340 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 340 0 0 {name=l85 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2300 290 0 1 {name=l86 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2300 490 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 390 0 1 {name=l107 sig_type=std_logic lab=dumpd}
C {devices/lab_pin.sym} 2240 440 0 0 {name=l105 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2410 440 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2280 440 0 0 {name=Mden
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2410 340 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 40 0 1 {name=l89 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 340 640 0 1 {name=l90 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 660 40 0 1 {name=l91 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 660 640 0 1 {name=l92 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 980 40 0 1 {name=l93 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 980 640 0 1 {name=l94 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 1300 40 0 1 {name=l95 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1300 640 0 1 {name=l96 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 1620 40 0 1 {name=l97 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l98 sig_type=std_logic lab=tb4}
C {devices/lab_pin.sym} 1980 240 0 1 {name=l99 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 640 0 0 {name=l100 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 600 640 0 0 {name=l101 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 920 640 0 0 {name=l102 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l103 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1560 640 0 0 {name=l104 sig_type=std_logic lab=t4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 -60 0 0 {name=Mref[24:0]
L=20
W=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 140 0 0 {name=Mrefc[1:0]
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 -60 0 0 {name=l108 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2660 -110 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2770 -60 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 140 0 0 {name=l111 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2660 190 0 1 {name=l112 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2770 140 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2660 40 0 1 {name=l114 sig_type=std_logic lab=pref}
