v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail source} -40 -160 0 0 0.4 0.4 {}
T {input pair and mirror load} 320 40 0 0 0.4 0.4 {}
T {dummies} 960 40 0 0 0.4 0.4 {}
T {output stage} 1280 40 0 0 0.4 0.4 {}
N -20 -60 -40 -60 {lab=pref}
N 20 -90 20 -110 {lab=vdd}
N 20 -30 20 40 {lab=tsw}
N 20 -60 130 -60 {lab=vdd}
N -20 140 -40 140 {lab=enb}
N 20 40 20 110 {lab=tsw}
N 20 170 20 190 {lab=tail}
N 20 140 130 140 {lab=vdd}
N 340 140 320 140 {lab=vref}
N 380 110 380 90 {lab=tail}
N 380 170 380 240 {lab=dia}
N 380 140 490 140 {lab=tail}
N 660 140 640 140 {lab=vs}
N 700 110 700 90 {lab=tail}
N 700 170 700 240 {lab=o1}
N 700 140 810 140 {lab=tail}
N 980 140 960 140 {lab=tail}
N 1020 110 1020 90 {lab=tail}
N 1020 170 1020 190 {lab=tail}
N 1020 140 1130 140 {lab=tail}
N 340 340 320 340 {lab=dia}
N 380 240 380 310 {lab=dia}
N 380 370 380 390 {lab=vss}
N 380 340 490 340 {lab=vss}
N 660 340 640 340 {lab=dia}
N 700 240 700 310 {lab=o1}
N 700 370 700 390 {lab=vss}
N 700 340 810 340 {lab=vss}
N 1300 140 1280 140 {lab=pref}
N 1340 110 1340 90 {lab=vdd}
N 1340 170 1340 240 {lab=out}
N 1340 140 1450 140 {lab=vdd}
N 1300 340 1280 340 {lab=o1}
N 1340 240 1340 310 {lab=out}
N 1340 370 1340 390 {lab=vss}
N 1340 340 1450 340 {lab=vss}
C {devices/iopin.sym} -400 -120 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -80 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=vs}
C {devices/ipin.sym} -400 0 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -400 40 0 0 {name=p5 lab=pref}
C {devices/ipin.sym} -400 80 0 0 {name=p6 lab=enb}
C {devices/opin.sym} 1800 -120 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=Mtail
L=1
W=3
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 140 0 0 {name=Mtailsw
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 140 0 0 {name=Mpa[1:0]
L=2
W=5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 140 0 0 {name=Mpb[1:0]
L=2
W=5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 140 0 0 {name=Mpd[1:0]
L=2
W=5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 340 0 0 {name=Mlda
L=1
W=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 340 0 0 {name=Mldb
L=1
W=1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 140 0 0 {name=Mld2
L=1
W=3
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 340 0 0 {name=Mcs2
L=1
W=2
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
C {devices/lab_pin.sym} -40 -60 0 0 {name=l1 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 140 0 0 {name=l4 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 130 140 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 140 0 0 {name=l7 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 380 90 0 1 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 490 140 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 140 0 0 {name=l10 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 700 90 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 810 140 0 1 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 960 140 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1130 140 0 1 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 340 0 0 {name=l17 sig_type=std_logic lab=dia}
C {devices/lab_pin.sym} 380 390 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 490 340 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 340 0 0 {name=l20 sig_type=std_logic lab=dia}
C {devices/lab_pin.sym} 700 390 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 810 340 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 140 0 0 {name=l23 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1450 140 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l26 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1340 390 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1450 340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l29 sig_type=std_logic lab=tsw}
C {devices/lab_pin.sym} 380 240 0 1 {name=l30 sig_type=std_logic lab=dia}
C {devices/lab_pin.sym} 700 240 0 1 {name=l31 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1340 240 0 1 {name=l32 sig_type=std_logic lab=out}
