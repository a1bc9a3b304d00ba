v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator preamp} 0 -560 0 0 0.4 0.4 {}
T {400 um2 per input device: 0.55 mV offset sigma each (10.9 mV um).
W/L 400 keeps the pair near weak inversion for a high gm/Id. The bodies sit
on VDD, not on the common source: the body effect lifts the source by about
0.2 V at the fast corner, which keeps the pair in saturation under the
0.75 V load drop there, and by less at 1.62 V, where the tail needs its Vsd.} 300 -560 0 0 0.2 0.2 {}
T {Five times the bias cell's M1, L = 2 for mirror accuracy at a low Vsd.} 300 -340 0 0 0.2 0.2 {}
T {One unit of the bias resistor (about 20 kOhm). Its drop is 5/8 VREF at
every corner, since the tail current is set across four of these units.} 300 -120 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -480 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 40 -440 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 40 -400 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 40 -360 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} 40 -320 0 0 {name=p5 lab=BIAS}
C {devices/iopin.sym} 40 -280 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 -240 0 0 {name=p7 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -380 0 0 {name=M3 W=400 L=2 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -380 0 0 {name=p8 lab=BIAS}
C {devices/lab_pin.sym} 720 -410 0 1 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 720 -380 0 1 {name=p10 lab=VDD}
C {devices/lab_pin.sym} 720 -350 0 1 {name=p11 lab=source}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -240 0 0 {name=M1 W=400 L=1 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -240 0 0 {name=p12 lab=INP}
C {devices/lab_pin.sym} 620 -270 0 1 {name=p13 lab=source}
C {devices/lab_pin.sym} 620 -240 0 1 {name=p14 lab=VDD}
C {devices/lab_pin.sym} 620 -210 0 1 {name=p15 lab=OUTN}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -240 0 0 {name=M2 W=400 L=1 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -240 0 0 {name=p16 lab=INN}
C {devices/lab_pin.sym} 820 -270 0 1 {name=p17 lab=source}
C {devices/lab_pin.sym} 820 -240 0 1 {name=p18 lab=VDD}
C {devices/lab_pin.sym} 820 -210 0 1 {name=p19 lab=OUTP}

C {sky130_fd_pr/res_high_po.sym} 620 -80 0 0 {name=R1 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -110 0 1 {name=p20 lab=OUTN}
C {devices/lab_pin.sym} 620 -50 0 1 {name=p21 lab=VSS}
C {devices/lab_pin.sym} 600 -80 0 0 {name=p22 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 820 -80 0 0 {name=R2 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -110 0 1 {name=p23 lab=OUTP}
C {devices/lab_pin.sym} 820 -50 0 1 {name=p24 lab=VSS}
C {devices/lab_pin.sym} 800 -80 0 0 {name=p25 lab=VSS}
