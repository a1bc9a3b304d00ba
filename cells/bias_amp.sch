v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias loop amplifier} 0 -560 0 0 0.4 0.4 {}
T {lvt pair at 0.5 uA a side, deep in weak inversion. Inputs sit at
VREF = 1.2 V, where the tail still has 0.55 V at the slow corner.} 300 -300 0 0 0.2 0.2 {}
T {lvt mirror, so the pair keeps 0.25 V of Vds at the slow corner.
L = 2 for output resistance (loop gain 55 to 58 dB).} 300 -520 0 0 0.2 0.2 {}
T {About 600 kOhm for 1 uA. The inputs never leave 1.2 V, so a resistor
tail is enough. The low current sets the loop's unity-gain frequency
against the preamp tail gate on OUT (bias_loop, 67 to 74 deg).} 300 -100 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -480 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 40 -440 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 40 -400 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 40 -360 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -320 0 0 {name=p5 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -440 0 1 {name=M3 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -440 0 1 {name=p6 lab=mirror}
C {devices/lab_pin.sym} 580 -470 0 0 {name=p7 lab=VDD}
C {devices/lab_pin.sym} 580 -440 0 0 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 580 -410 0 0 {name=p9 lab=mirror}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -440 0 0 {name=M4 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -440 0 0 {name=p10 lab=mirror}
C {devices/lab_pin.sym} 820 -470 0 1 {name=p11 lab=VDD}
C {devices/lab_pin.sym} 820 -440 0 1 {name=p12 lab=VDD}
C {devices/lab_pin.sym} 820 -410 0 1 {name=p13 lab=OUT}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -240 0 1 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -240 0 1 {name=p14 lab=INP}
C {devices/lab_pin.sym} 580 -270 0 0 {name=p15 lab=mirror}
C {devices/lab_pin.sym} 580 -240 0 0 {name=p16 lab=VSS}
C {devices/lab_pin.sym} 580 -210 0 0 {name=p17 lab=tail}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -240 0 0 {name=M2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -240 0 0 {name=p18 lab=INN}
C {devices/lab_pin.sym} 820 -270 0 1 {name=p19 lab=OUT}
C {devices/lab_pin.sym} 820 -240 0 1 {name=p20 lab=VSS}
C {devices/lab_pin.sym} 820 -210 0 1 {name=p21 lab=tail}

C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=R1 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -130 0 1 {name=p22 lab=tail}
C {devices/lab_pin.sym} 700 -70 0 1 {name=p23 lab=VSS}
C {devices/lab_pin.sym} 680 -100 0 0 {name=p24 lab=VSS}
