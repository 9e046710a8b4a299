v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} -40 -160 0 0 0.4 0.4 {}
N -20 -60 -40 -60 {lab=en}
N 20 -90 20 -110 {lab=vdd}
N 20 -30 20 40 {lab=enb}
N 20 -60 130 -60 {lab=vdd}
N -20 140 -40 140 {lab=en}
N 20 40 20 110 {lab=enb}
N 20 170 20 190 {lab=vss}
N 20 140 130 140 {lab=vss}
N -40 -60 -40 40 {lab=en}
N -40 40 -40 140 {lab=en}
C {devices/iopin.sym} -400 -120 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -80 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=en}
C {devices/opin.sym} 500 -120 0 0 {name=p4 lab=enb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=Mp
L=0.5
W=0.84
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 140 0 0 {name=Mn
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
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 130 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 190 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 130 140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -40 40 0 0 {name=l6 sig_type=std_logic lab=en}
