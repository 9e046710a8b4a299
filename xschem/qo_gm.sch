v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switched bias} -40 -160 0 0 0.4 0.4 {}
T {replica and sense} 640 -160 0 0 0.4 0.4 {}
T {lift} 960 -160 0 0 0.4 0.4 {}
T {shunt and output device} 1280 -160 0 0 0.4 0.4 {}
N -20 -60 -40 -60 {lab=pref}
N 20 -90 20 -110 {lab=vdd}
N 20 -30 20 40 {lab=lsw}
N 20 -60 130 -60 {lab=vdd}
N -20 140 -40 140 {lab=enb}
N 20 40 20 110 {lab=lsw}
N 20 170 20 190 {lab=lift}
N 20 140 130 140 {lab=vdd}
N 300 -60 280 -60 {lab=pref}
N 340 -90 340 -110 {lab=vdd}
N 340 -30 340 40 {lab=ssw}
N 340 -60 450 -60 {lab=vdd}
N 300 140 280 140 {lab=enb}
N 340 40 340 110 {lab=ssw}
N 340 170 340 240 {lab=nbias}
N 340 140 450 140 {lab=vdd}
N 300 340 280 340 {lab=nbias}
N 340 240 340 310 {lab=nbias}
N 340 370 340 390 {lab=vss}
N 340 340 450 340 {lab=vss}
N 300 540 280 540 {lab=enb}
N 340 510 340 490 {lab=nbias}
N 340 570 340 590 {lab=vss}
N 340 540 450 540 {lab=vss}
N 660 140 640 140 {lab=vref}
N 700 110 700 90 {lab=upper}
N 700 170 700 240 {lab=sense}
N 700 140 810 140 {lab=upper}
N 660 340 640 340 {lab=nbias}
N 700 240 700 310 {lab=sense}
N 700 370 700 390 {lab=vss}
N 700 340 810 340 {lab=vss}
N 720 510 720 490 {lab=sense}
N 720 570 720 590 {lab=vss}
N 880 510 880 490 {lab=vs}
N 880 570 880 590 {lab=sense}
N 980 -60 960 -60 {lab=en}
N 1020 -90 1020 -110 {lab=vdd}
N 1020 -30 1020 40 {lab=lift}
N 1020 -60 1130 -60 {lab=vdd}
N 980 140 960 140 {lab=sense}
N 1020 40 1020 110 {lab=lift}
N 1020 170 1020 240 {lab=ldrn}
N 1020 140 1130 140 {lab=lift}
N 980 340 960 340 {lab=en}
N 1020 240 1020 310 {lab=ldrn}
N 1020 370 1020 390 {lab=vss}
N 1020 340 1130 340 {lab=vss}
N 1040 510 1040 490 {lab=vs}
N 1040 570 1040 590 {lab=lift}
N 1300 -60 1280 -60 {lab=lift}
N 1340 -90 1340 -110 {lab=vdd}
N 1340 -30 1340 40 {lab=upper}
N 1340 -60 1450 -60 {lab=vdd}
N 1340 40 1340 110 {lab=upper}
N 1340 170 1340 240 {lab=lower}
N 1320 140 1300 140 {lab=vss}
N 1300 340 1280 340 {lab=vs}
N 1340 240 1340 310 {lab=lower}
N 1340 370 1340 390 {lab=ibias}
N 1340 340 1450 340 {lab=lower}
C {devices/iopin.sym} -400 -120 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -80 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=vs}
C {devices/ipin.sym} -400 0 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -400 40 0 0 {name=p5 lab=pref}
C {devices/ipin.sym} -400 80 0 0 {name=p6 lab=en}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=enb}
C {devices/opin.sym} 1800 -120 0 0 {name=p8 lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=Mliftb
L=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 140 0 0 {name=Mliftbsw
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -60 0 0 {name=Msinkb
L=2
W=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 140 0 0 {name=Msinkbsw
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 340 0 0 {name=Msinkd
L=4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 540 0 0 {name=Msinkoff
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 140 0 0 {name=Mreplica
L=1
W=40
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 340 0 0 {name=Msink
L=4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 540 0 0 {name=Csense model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 540 0 0 {name=Cvssense model=cap_mim_m3_1 W=3.39 L=3.39 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -60 0 0 {name=Mliftoff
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 140 0 0 {name=Mlift
L=4
W=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 340 0 0 {name=Mliftsw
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 540 0 0 {name=Cvslift model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -60 0 0 {name=Mshunt
L=1
W=10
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
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1340 140 2 1 {name=R
L=36
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 340 0 0 {name=Mgm
L=1
W=10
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
C {devices/lab_pin.sym} 130 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 140 0 0 {name=l4 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 130 140 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l7 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 340 -110 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 -60 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 140 0 0 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 450 140 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 340 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 340 390 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 340 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 540 0 0 {name=l15 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 340 490 0 1 {name=l16 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 340 590 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 540 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 140 0 0 {name=l19 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 90 0 1 {name=l20 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 810 140 0 1 {name=l21 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 640 340 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 700 390 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 810 340 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 490 0 1 {name=l25 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 720 590 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 490 0 1 {name=l27 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 880 590 0 1 {name=l28 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 960 -60 0 0 {name=l29 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1130 -60 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 140 0 0 {name=l32 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1130 140 0 1 {name=l33 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 960 340 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 340 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l37 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 1040 590 0 1 {name=l38 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l39 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 1340 -110 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1450 -60 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 140 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l43 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 1340 390 0 1 {name=l44 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1450 340 0 1 {name=l45 sig_type=std_logic lab=lower}
C {devices/lab_pin.sym} 20 40 0 1 {name=l46 sig_type=std_logic lab=lsw}
C {devices/lab_pin.sym} 340 40 0 1 {name=l47 sig_type=std_logic lab=ssw}
C {devices/lab_pin.sym} 340 240 0 1 {name=l48 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 700 240 0 1 {name=l49 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1020 40 0 1 {name=l50 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l51 sig_type=std_logic lab=ldrn}
C {devices/lab_pin.sym} 1340 40 0 1 {name=l52 sig_type=std_logic lab=upper}
C {devices/lab_pin.sym} 1340 240 0 1 {name=l53 sig_type=std_logic lab=lower}
