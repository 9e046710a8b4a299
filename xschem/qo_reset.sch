v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter} -40 -160 0 0 0.4 0.4 {}
T {delay load} 320 40 0 0 0.4 0.4 {}
T {nand of cmpb and en} 640 -160 0 0 0.4 0.4 {}
T {reset switch} 1280 40 0 0 0.4 0.4 {}
N -20 -60 -40 -60 {lab=cmp}
N 20 -90 20 -110 {lab=vdd}
N 20 -30 20 40 {lab=cmpb}
N 20 -60 130 -60 {lab=vdd}
N -20 140 -40 140 {lab=cmp}
N 20 40 20 110 {lab=cmpb}
N 20 170 20 190 {lab=vss}
N 20 140 130 140 {lab=vss}
N 340 140 320 140 {lab=cmpb}
N 380 110 380 90 {lab=vss}
N 380 170 380 190 {lab=vss}
N 380 140 490 140 {lab=vss}
N 660 -60 640 -60 {lab=cmpb}
N 700 -90 700 -110 {lab=vdd}
N 700 -30 700 40 {lab=vsw}
N 700 -60 810 -60 {lab=vdd}
N 980 -60 960 -60 {lab=en}
N 1020 -90 1020 -110 {lab=vdd}
N 1020 -30 1020 -10 {lab=vsw}
N 1020 -60 1130 -60 {lab=vdd}
N 660 140 640 140 {lab=cmpb}
N 700 40 700 110 {lab=vsw}
N 700 170 700 240 {lab=nx}
N 700 140 810 140 {lab=vss}
N 660 340 640 340 {lab=en}
N 700 240 700 310 {lab=nx}
N 700 370 700 390 {lab=vss}
N 700 340 810 340 {lab=vss}
N 1300 140 1280 140 {lab=vsw}
N 1340 110 1340 90 {lab=vs}
N 1340 170 1340 190 {lab=vss}
N 1340 140 1450 140 {lab=vss}
N -40 -60 -40 40 {lab=cmp}
N -40 40 -40 140 {lab=cmp}
N 640 -60 640 40 {lab=cmpb}
N 640 40 640 140 {lab=cmpb}
C {devices/iopin.sym} -400 -120 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -80 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=cmp}
C {devices/ipin.sym} -400 0 0 0 {name=p4 lab=en}
C {devices/iopin.sym} 1800 -120 0 0 {name=p5 lab=vs}
C {devices/opin.sym} 1800 -80 0 0 {name=p6 lab=vsw}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=Mi1p
L=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 140 0 0 {name=Mi1n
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 140 0 0 {name=Mdly
L=4
W=4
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -60 0 0 {name=Mnap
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -60 0 0 {name=Mnbp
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 140 0 0 {name=Mnan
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 340 0 0 {name=Mnbn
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 140 0 0 {name=Mrst
L=0.5
W=4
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
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 130 140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 140 0 0 {name=l5 sig_type=std_logic lab=cmpb}
C {devices/lab_pin.sym} 380 90 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 490 140 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 810 -60 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 -60 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l13 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1130 -60 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 810 140 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 340 0 0 {name=l16 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 700 390 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 810 340 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 140 0 0 {name=l19 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l20 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 1340 190 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1450 140 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l23 sig_type=std_logic lab=cmpb}
C {devices/lab_pin.sym} 700 40 0 1 {name=l24 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 700 240 0 1 {name=l25 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} -40 40 0 0 {name=l26 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 640 40 0 0 {name=l27 sig_type=std_logic lab=cmpb}
