v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset switch of X} 0 -720 0 0 0.4 0.4 {}
T {RESET falling is the sampling instant. The dummy takes back the channel charge that
the switch leaves on NODE, and it turns on one stage after the switch turns off.} 0 -680 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -520 0 0 {name=p1 lab=NODE}
C {devices/ipin.sym} 40 -480 0 0 {name=p2 lab=RESET}
C {devices/iopin.sym} 40 -440 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} 40 -400 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -360 0 0 {name=p5 lab=VSS}

T {Gate drive} 300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -400 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {half of MP2, 1 um at least} 360 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -400 0 0 {name=p6 lab=RESET}
C {devices/lab_pin.sym} 340 -430 0 1 {name=p7 lab=VDD}
C {devices/lab_pin.sym} 340 -400 0 1 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 340 -370 0 1 {name=p9 lab=reset_b}
C {sky130_fd_pr/nfet_01v8.sym} 320 -280 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of MP1} 360 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -280 0 0 {name=p10 lab=RESET}
C {devices/lab_pin.sym} 340 -310 0 1 {name=p11 lab=reset_b}
C {devices/lab_pin.sym} 340 -280 0 1 {name=p12 lab=VSS}
C {devices/lab_pin.sym} 340 -250 0 1 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 -400 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {half the switch width} 660 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -400 0 0 {name=p14 lab=reset_b}
C {devices/lab_pin.sym} 640 -430 0 1 {name=p15 lab=VDD}
C {devices/lab_pin.sym} 640 -400 0 1 {name=p16 lab=VDD}
C {devices/lab_pin.sym} 640 -370 0 1 {name=p17 lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 620 -280 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {a quarter of the switch width, so the
switch opens within 0.2 ns} 660 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -280 0 0 {name=p18 lab=reset_b}
C {devices/lab_pin.sym} 640 -310 0 1 {name=p19 lab=gate}
C {devices/lab_pin.sym} 640 -280 0 1 {name=p20 lab=VSS}
C {devices/lab_pin.sym} 640 -250 0 1 {name=p21 lab=VSS}

T {Switch} 900 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -400 0 0 {name=MN3 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {2 um fingers, 4 um for the 43 Cu
on X, so its charge injection stays small} 960 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -400 0 0 {name=p22 lab=gate}
C {devices/lab_pin.sym} 940 -430 0 1 {name=p23 lab=NODE}
C {devices/lab_pin.sym} 940 -400 0 1 {name=p24 lab=VSS}
C {devices/lab_pin.sym} 940 -370 0 1 {name=p25 lab=VCM}

T {Dummy} 1300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -400 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {delays the dummy past the switch} 1360 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -400 0 0 {name=p26 lab=gate}
C {devices/lab_pin.sym} 1340 -430 0 1 {name=p27 lab=VDD}
C {devices/lab_pin.sym} 1340 -400 0 1 {name=p28 lab=VDD}
C {devices/lab_pin.sym} 1340 -370 0 1 {name=p29 lab=dummy_gate}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -280 0 0 {name=MN4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of MP4} 1360 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -280 0 0 {name=p30 lab=gate}
C {devices/lab_pin.sym} 1340 -310 0 1 {name=p31 lab=dummy_gate}
C {devices/lab_pin.sym} 1340 -280 0 1 {name=p32 lab=VSS}
C {devices/lab_pin.sym} 1340 -250 0 1 {name=p33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -400 0 0 {name=MN5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half the switch, one channel side each way} 1660 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -400 0 0 {name=p34 lab=dummy_gate}
C {devices/lab_pin.sym} 1640 -430 0 1 {name=p35 lab=NODE}
C {devices/lab_pin.sym} 1640 -400 0 1 {name=p36 lab=VSS}
C {devices/lab_pin.sym} 1640 -370 0 1 {name=p37 lab=NODE}
