* Mirror stand-ins: output finger W +3 % on nmirror_1to2, -5 % on nmirror_2to3

.subckt nmirror_1to2 IN OUT VSS
XD0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM0 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM1 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.06 L=4 nf=1
XM3 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.06 L=4 nf=1
XM4 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.06 L=4 nf=1
XM5 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.06 L=4 nf=1
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
.ends

.subckt nmirror_1to4 IN OUT VSS
XD0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM0 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM1 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM3 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM4 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM5 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM6 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM7 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM8 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM9 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
.ends

.subckt nmirror_2to3 IN OUT VSS
XD0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM0 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM1 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM2 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM3 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
XM4 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.9 L=4 nf=1
XM5 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.9 L=4 nf=1
XM6 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.9 L=4 nf=1
XM7 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.9 L=4 nf=1
XM8 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.9 L=4 nf=1
XM9 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.9 L=4 nf=1
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1
.ends

.subckt pmirror_1to2 IN OUT VDD
XD0 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM0 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM1 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM2 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM3 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM4 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM5 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
.ends

.subckt pmirror_1to3 IN OUT VDD
XD0 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM0 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM1 IN IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM2 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM3 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM4 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM5 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM6 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XM7 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1
.ends
