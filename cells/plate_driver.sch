v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate driver for one plate of units Cu} 0 -720 0 0 0.4 0.4 {}
T {Both legs are off while HOLD is high. The plate's input switch drops HOLD once it has
opened and raises it before it closes again, so the legs never meet a closed switch. Plates
below 64 Cu get the 64 Cu driver, which makes them settle ahead of the large plates.} 0 -680 0 0 0.2 0.2 {}
T {In an expression on a device line, W means that device's own width.} 0 -600 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -520 0 0 {name=p1 lab=BP}
C {devices/ipin.sym} 40 -480 0 0 {name=p2 lab=D}
C {devices/ipin.sym} 40 -440 0 0 {name=p3 lab=HOLD}
C {devices/iopin.sym} 40 -400 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} 40 -360 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 -320 0 0 {name=p6 lab=VSS}

T {Enable} 300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -400 0 0 {name=MP1 W="'max(64, units) / 64'" L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the NAND, 1 um per 64 Cu} 360 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -400 0 0 {name=p7 lab=HOLD}
C {devices/lab_pin.sym} 340 -430 0 1 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 340 -400 0 1 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 340 -370 0 1 {name=p10 lab=enable}
C {sky130_fd_pr/nfet_01v8.sym} 320 -280 0 0 {name=MN1 W="'max(64, units) / 128'" L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of MP1} 360 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -280 0 0 {name=p11 lab=HOLD}
C {devices/lab_pin.sym} 340 -310 0 1 {name=p12 lab=enable}
C {devices/lab_pin.sym} 340 -280 0 1 {name=p13 lab=VSS}
C {devices/lab_pin.sym} 340 -250 0 1 {name=p14 lab=VSS}

T {High leg gate: NAND of D and enable} 700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -400 0 0 {name=MP2 W="'max(64, units) / 64'" L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1 um per 64 Cu, a sixteenth of MP6} 760 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -400 0 0 {name=p15 lab=D}
C {devices/lab_pin.sym} 740 -430 0 1 {name=p16 lab=VDD}
C {devices/lab_pin.sym} 740 -400 0 1 {name=p17 lab=VDD}
C {devices/lab_pin.sym} 740 -370 0 1 {name=p18 lab=pgate}
C {sky130_fd_pr/pfet_01v8.sym} 720 -280 0 0 {name=MP3 W="'max(64, units) / 64'" L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP2} 760 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -280 0 0 {name=p19 lab=enable}
C {devices/lab_pin.sym} 740 -310 0 1 {name=p20 lab=VDD}
C {devices/lab_pin.sym} 740 -280 0 1 {name=p21 lab=VDD}
C {devices/lab_pin.sym} 740 -250 0 1 {name=p22 lab=pgate}
C {sky130_fd_pr/nfet_01v8.sym} 720 -160 0 0 {name=MN2 W="'max(64, units) / 64'" L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MP2} 760 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -160 0 0 {name=p23 lab=D}
C {devices/lab_pin.sym} 740 -190 0 1 {name=p24 lab=pgate}
C {devices/lab_pin.sym} 740 -160 0 1 {name=p25 lab=VSS}
C {devices/lab_pin.sym} 740 -130 0 1 {name=p26 lab=nand}
C {sky130_fd_pr/nfet_01v8.sym} 720 -40 0 0 {name=MN3 W="'max(64, units) / 64'" L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MP2} 760 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -40 0 0 {name=p27 lab=enable}
C {devices/lab_pin.sym} 740 -70 0 1 {name=p28 lab=nand}
C {devices/lab_pin.sym} 740 -40 0 1 {name=p29 lab=VSS}
C {devices/lab_pin.sym} 740 -10 0 1 {name=p30 lab=VSS}

T {Low leg gate: NOR of D and HOLD} 1100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -400 0 0 {name=MP4 W="'max(64, units) / 64'" L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {1 um per 64 Cu} 1160 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=p31 lab=D}
C {devices/lab_pin.sym} 1140 -430 0 1 {name=p32 lab=VDD}
C {devices/lab_pin.sym} 1140 -400 0 1 {name=p33 lab=VDD}
C {devices/lab_pin.sym} 1140 -370 0 1 {name=p34 lab=nor}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -280 0 0 {name=MP5 W="'max(64, units) / 64'" L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP4} 1160 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=p35 lab=HOLD}
C {devices/lab_pin.sym} 1140 -310 0 1 {name=p36 lab=nor}
C {devices/lab_pin.sym} 1140 -280 0 1 {name=p37 lab=VDD}
C {devices/lab_pin.sym} 1140 -250 0 1 {name=p38 lab=ngate}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -160 0 0 {name=MN4 W="'max(64, units) / 64'" L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MP4} 1160 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=p39 lab=D}
C {devices/lab_pin.sym} 1140 -190 0 1 {name=p40 lab=ngate}
C {devices/lab_pin.sym} 1140 -160 0 1 {name=p41 lab=VSS}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=p42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -40 0 0 {name=MN5 W="'max(64, units) / 64'" L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {turns the low leg off at once
when HOLD rises} 1160 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=p43 lab=HOLD}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=p44 lab=ngate}
C {devices/lab_pin.sym} 1140 -40 0 1 {name=p45 lab=VSS}
C {devices/lab_pin.sym} 1140 -10 0 1 {name=p46 lab=VSS}

T {Output legs} 1500 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -400 0 0 {name=MP6 W="'max(64, units) / 4'" L=0.15 nf="'W / 4'" mult=1 model=pfet_01v8 spiceprefix=X}
T {16 um per 64 Cu in 4 um fingers, wide
because VREF leaves it 1.2 V of gate drive} 1560 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -400 0 0 {name=p47 lab=pgate}
C {devices/lab_pin.sym} 1540 -430 0 1 {name=p48 lab=VREF}
C {devices/lab_pin.sym} 1540 -400 0 1 {name=p49 lab=VDD}
C {devices/lab_pin.sym} 1540 -370 0 1 {name=p50 lab=high}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -160 0 0 {name=MN6 W="'max(64, units) / 32'" L=0.15 nf="'max(1, W / 4)'" mult=1 model=nfet_01v8 spiceprefix=X}
T {2 um per 64 Cu, enough behind R2} 1560 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -160 0 0 {name=p51 lab=ngate}
C {devices/lab_pin.sym} 1540 -190 0 1 {name=p52 lab=low}
C {devices/lab_pin.sym} 1540 -160 0 1 {name=p53 lab=VSS}
C {devices/lab_pin.sym} 1540 -130 0 1 {name=p54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -400 0 0 {name=R1 W="'0.35 * max(64, units) / 64'" L=1.0 model=res_high_po spiceprefix=X mult=1}
T {about 2 kOhm for 64 Cu, 1 ns at ss, -40 C; the width
follows the plate so that every plate has the same RC.
The resistor keeps both legs nearly linear and equally
fast, so TOP stays above ground on the first trial} 1840 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=p55 lab=high}
C {devices/lab_pin.sym} 1800 -370 0 1 {name=p56 lab=BP}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=p57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -160 0 0 {name=R2 W="'0.35 * max(64, units) / 64'" L=1.9 model=res_high_po spiceprefix=X mult=1}
T {as R1 and longer, so a falling plate
is no faster than a rising one} 1840 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -190 0 1 {name=p58 lab=low}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=p59 lab=BP}
C {devices/lab_pin.sym} 1780 -160 0 0 {name=p60 lab=VSS}
