v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable} -60 60 0 0 0.4 0.4 {}
T {reference and ramp current} 440 -300 0 0 0.4 0.4 {}
T {ramp capacitor} 860 -300 0 0 0.4 0.4 {}
T {comparator and reset} 1240 -300 0 0 0.4 0.4 {}
T {transconductor} 1240 120 0 0 0.4 0.4 {}
N 0 140 0 120 {lab=VDD}
N 0 260 0 280 {lab=VSS}
N -100 200 -120 200 {lab=EN}
N 100 200 120 200 {lab=enb}
N 500 -180 500 -200 {lab=VDD}
N 500 60 500 80 {lab=VSS}
N 400 -130 380 -130 {lab=IREF}
N 400 -90 380 -90 {lab=TRIM[4]}
N 400 -70 380 -70 {lab=TRIM[3]}
N 400 -50 380 -50 {lab=TRIM[2]}
N 400 -30 380 -30 {lab=TRIM[1]}
N 400 -10 380 -10 {lab=TRIM[0]}
N 400 10 380 10 {lab=enb}
N 600 -80 620 -80 {lab=pref}
N 600 -40 620 -40 {lab=VS}
N 900 -100 900 -120 {lab=VS}
N 900 20 900 40 {lab=VSS}
N 1300 -200 1300 -220 {lab=VDD}
N 1300 -40 1300 -20 {lab=VSS}
N 1200 -150 1180 -150 {lab=VS}
N 1200 -130 1180 -130 {lab=VREF}
N 1200 -110 1180 -110 {lab=pref}
N 1200 -90 1180 -90 {lab=enb}
N 1400 -120 1420 -120 {lab=cmp}
N 1800 -180 1800 -200 {lab=VDD}
N 1800 -60 1800 -40 {lab=VSS}
N 1700 -130 1680 -130 {lab=cmp}
N 1700 -110 1680 -110 {lab=EN}
N 1900 -130 1920 -130 {lab=VS}
N 1900 -110 1920 -110 {lab=vsw}
N 1300 200 1300 180 {lab=VDD}
N 1300 400 1300 420 {lab=VSS}
N 1200 260 1180 260 {lab=VS}
N 1200 280 1180 280 {lab=VREF}
N 1200 300 1180 300 {lab=pref}
N 1200 320 1180 320 {lab=EN}
N 1200 340 1180 340 {lab=enb}
N 1400 300 1420 300 {lab=IBIAS}
C {devices/iopin.sym} -500 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -160 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -500 -120 0 1 {name=p3 lab=IREF}
C {devices/ipin.sym} -500 -80 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -500 -40 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -500 0 0 0 {name=p6 lab=TRIM[4:0]}
C {devices/opin.sym} 2200 -200 0 0 {name=p7 lab=IBIAS}
C {devices/opin.sym} 2200 -160 0 0 {name=p8 lab=VS}
C {qo_enable.sym} 0 200 0 0 {name=xenable}
C {qo_trim.sym} 500 -60 0 0 {name=xtrim}
C {qo_cs.sym} 900 -40 0 0 {name=xcs}
C {qo_comp.sym} 1300 -120 0 0 {name=xcomp}
C {qo_reset.sym} 1800 -120 0 0 {name=xreset}
C {qo_gm.sym} 1300 300 0 0 {name=xgm}
C {devices/lab_pin.sym} 0 120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 280 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 200 0 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 200 0 1 {name=l7 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 80 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -130 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 380 -90 0 0 {name=l12 sig_type=std_logic lab=TRIM[4]}
C {devices/lab_pin.sym} 380 -70 0 0 {name=l13 sig_type=std_logic lab=TRIM[3]}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l14 sig_type=std_logic lab=TRIM[2]}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l15 sig_type=std_logic lab=TRIM[1]}
C {devices/lab_pin.sym} 380 -10 0 0 {name=l16 sig_type=std_logic lab=TRIM[0]}
C {devices/lab_pin.sym} 380 10 0 0 {name=l17 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l3 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l18 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 900 -120 0 1 {name=l19 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 900 40 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -220 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l23 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 1180 -130 0 0 {name=l24 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 -110 0 0 {name=l25 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1180 -90 0 0 {name=l26 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l27 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -40 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -130 0 0 {name=l30 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1680 -110 0 0 {name=l31 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l32 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 1920 -110 0 1 {name=l33 sig_type=std_logic lab=vsw}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l36 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l37 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l39 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1180 340 0 0 {name=l40 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l41 sig_type=std_logic lab=IBIAS}
