v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamp bias} 0 -420 0 0 0.4 0.4 {}
T {One fifth of the preamp tail, L = 2 as there. Its Vsd, VDD - VREF,
stays close to the tail's at every corner, so the mirror ratio holds.} 300 -380 0 0 0.2 0.2 {}
T {Four resistor units in series (about 80 kOhm). The loop amplifier holds
SENSE at VREF, so the tail carries 5 VREF / (4 R_unit). Each preamp load is
4/3 of a unit and carries three quarters of its side's current, so it drops
close to 5/8 VREF (0.68 to 0.72 V) at every corner.} 300 -160 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -300 0 0 {name=p1 lab=BIAS}
C {devices/opin.sym} 40 -260 0 0 {name=p2 lab=SENSE}
C {devices/opin.sym} 40 -220 0 0 {name=p29 lab=NBIAS}
C {devices/iopin.sym} 40 -180 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 40 -140 0 0 {name=p4 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M1 W=80 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=p5 lab=BIAS}
C {devices/lab_pin.sym} 320 -330 0 1 {name=p6 lab=VDD}
C {devices/lab_pin.sym} 320 -300 0 1 {name=p7 lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 1 {name=p8 lab=SENSE}

C {sky130_fd_pr/res_high_po.sym} 500 -280 0 0 {name=R1 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -310 0 1 {name=p9 lab=SENSE}
C {devices/lab_pin.sym} 500 -250 0 1 {name=p10 lab=r1}
C {devices/lab_pin.sym} 480 -280 0 0 {name=p11 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 600 -280 0 0 {name=R2 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -310 0 1 {name=p12 lab=r1}
C {devices/lab_pin.sym} 600 -250 0 1 {name=p13 lab=r2}
C {devices/lab_pin.sym} 580 -280 0 0 {name=p14 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 700 -280 0 0 {name=R3 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -310 0 1 {name=p15 lab=r2}
C {devices/lab_pin.sym} 700 -250 0 1 {name=p16 lab=r3}
C {devices/lab_pin.sym} 680 -280 0 0 {name=p17 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 800 -280 0 0 {name=R4 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -310 0 1 {name=p18 lab=r3}
C {devices/lab_pin.sym} 800 -250 0 1 {name=p19 lab=VSS}
C {devices/lab_pin.sym} 780 -280 0 0 {name=p20 lab=VSS}

T {Bleed bias} 1000 -420 0 0 0.3 0.3 {}
T {A twentieth of the preamp tail, L = 2 and 10 um fingers as there} 1040 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -300 0 0 {name=M2 W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=p21 lab=BIAS}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=p22 lab=VDD}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=p23 lab=VDD}
C {devices/lab_pin.sym} 1040 -270 0 1 {name=p24 lab=NBIAS}
T {Diode for the preamp bleed sinks, L = 2 as they are} 1040 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -140 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -140 0 0 {name=p25 lab=NBIAS}
C {devices/lab_pin.sym} 1040 -170 0 1 {name=p26 lab=NBIAS}
C {devices/lab_pin.sym} 1040 -140 0 1 {name=p27 lab=VSS}
C {devices/lab_pin.sym} 1040 -110 0 1 {name=p28 lab=VSS}
