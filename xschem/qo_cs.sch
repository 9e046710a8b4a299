v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp capacitor, four MiM units} -40 -160 0 0 0.4 0.4 {}
N 0 -30 0 -50 {lab=vs}
N 0 30 0 50 {lab=vss}
C {devices/iopin.sym} -400 -120 0 1 {name=p1 lab=vs}
C {devices/iopin.sym} -400 -80 0 1 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS[3:0] model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=vss}
