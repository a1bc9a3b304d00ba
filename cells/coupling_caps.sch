v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator coupling capacitors} 0 -520 0 0 0.4 0.4 {}
T {Four 7.5 um MIM units a side, about 0.47 pF. Against the latch input pair this keeps
k = Cc / (Cc + C_in) near 0.8, and with the preamp loads the stored offset settles with
a time constant of about 17 ns at slow, inside the two-cycle reset of a calibration
measurement. Larger units settle too slowly there.} 0 -480 0 0 0.2 0.2 {}
T {Bottom plates (c1, metal 3) face the preamp outputs, which drive their substrate
capacitance. The top plates hold the latch inputs, where every femtofarad lowers k.
Each unit is its own instance, so every unit takes its own mismatch draw.} 0 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} 40 -260 0 0 {name=p2 lab=OUTN}
C {devices/iopin.sym} 40 -220 0 0 {name=p3 lab=LATP}
C {devices/iopin.sym} 40 -180 0 0 {name=p4 lab=LATN}

T {P side} 300 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -260 0 0 {name=CP0 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l1 lab=LATP}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l2 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -260 0 0 {name=CP1 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -290 0 0 {name=l3 lab=LATP}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l4 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -260 0 0 {name=CP2 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -290 0 0 {name=l5 lab=LATP}
C {devices/lab_pin.sym} 640 -230 0 0 {name=l6 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -260 0 0 {name=CP3 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -290 0 0 {name=l7 lab=LATP}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l8 lab=OUTP}

T {N side} 300 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -100 0 0 {name=CN0 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l9 lab=LATN}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l10 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -100 0 0 {name=CN1 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l11 lab=LATN}
C {devices/lab_pin.sym} 480 -70 0 0 {name=l12 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -100 0 0 {name=CN2 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -130 0 0 {name=l13 lab=LATN}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l14 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=CN3 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l15 lab=LATN}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l16 lab=OUTN}
