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
0.75 V load drop there, and by less at 1.62 V, where the tail needs its Vsd.
Eight 50 um fingers each, drawn as two-finger units in a common centroid.} 300 -560 0 0 0.2 0.2 {}
T {Five times the bias cell's M1, L = 2 for mirror accuracy at a low Vsd.
Eight 50 um fingers, one drawn row.} 300 -340 0 0 0.2 0.2 {}
T {Four thirds of a bias resistor unit (about 26 kOhm). The bleed sinks take a
quarter of each side's current, so each load still drops close to 5/8 VREF
(0.68 to 0.72 V, the sinks see more Vds than their diode) while the gain is
a quarter higher than with a plain unit and no sinks.} 300 -120 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -480 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 40 -440 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 40 -400 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 40 -360 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} 40 -320 0 0 {name=p5 lab=BIAS}
C {devices/ipin.sym} 40 -280 0 0 {name=p26 lab=NBIAS}
C {devices/iopin.sym} 40 -240 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 -200 0 0 {name=p7 lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -380 0 0 {name=M3 W=400 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -380 0 0 {name=p8 lab=BIAS}
C {devices/lab_pin.sym} 720 -410 0 1 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 720 -380 0 1 {name=p10 lab=VDD}
C {devices/lab_pin.sym} 720 -350 0 1 {name=p11 lab=source}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -240 0 0 {name=M1 W=400 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -240 0 0 {name=p12 lab=INP}
C {devices/lab_pin.sym} 620 -270 0 1 {name=p13 lab=source}
C {devices/lab_pin.sym} 620 -240 0 1 {name=p14 lab=VDD}
C {devices/lab_pin.sym} 620 -210 0 1 {name=p15 lab=OUTN}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -240 0 0 {name=M2 W=400 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -240 0 0 {name=p16 lab=INN}
C {devices/lab_pin.sym} 820 -270 0 1 {name=p17 lab=source}
C {devices/lab_pin.sym} 820 -240 0 1 {name=p18 lab=VDD}
C {devices/lab_pin.sym} 820 -210 0 1 {name=p19 lab=OUTP}

C {sky130_fd_pr/res_high_po.sym} 620 -80 0 0 {name=R1 W=1 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -110 0 1 {name=p20 lab=OUTN}
C {devices/lab_pin.sym} 620 -50 0 1 {name=p21 lab=VSS}
C {devices/lab_pin.sym} 600 -80 0 0 {name=p22 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 820 -80 0 0 {name=R2 W=1 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -110 0 1 {name=p23 lab=OUTP}
C {devices/lab_pin.sym} 820 -50 0 1 {name=p24 lab=VSS}
C {devices/lab_pin.sym} 800 -80 0 0 {name=p25 lab=VSS}

T {Bleed sinks} 1000 -160 0 0 0.3 0.3 {}
T {2.5 times the bias cell's NBIAS diode, a quarter of a side's current.
L = 2 keeps their noise and output conductance low against the loads.} 1000 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -40 0 0 {name=M4 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -40 0 0 {name=p27 lab=NBIAS}
C {devices/lab_pin.sym} 1040 -70 0 1 {name=p28 lab=OUTN}
C {devices/lab_pin.sym} 1040 -40 0 1 {name=p29 lab=VSS}
C {devices/lab_pin.sym} 1040 -10 0 1 {name=p30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -40 0 0 {name=M5 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=p31 lab=NBIAS}
C {devices/lab_pin.sym} 1240 -70 0 1 {name=p32 lab=OUTP}
C {devices/lab_pin.sym} 1240 -40 0 1 {name=p33 lab=VSS}
C {devices/lab_pin.sym} 1240 -10 0 1 {name=p34 lab=VSS}
