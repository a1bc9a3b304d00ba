v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input switch for one plate of units Cu} 0 -720 0 0 0.4 0.4 {}
T {The switch is on while SAMPLE and RESET are both high. It starts to open a few
nanoseconds after RESET falls, once TOP floats, and ramps its gates slowly: with TOP
floating, all the channel charge leaves through VIN and its 200 ohm source, so the ramp
current sets the kick on VIN. It is off before SAMPLE falls one cycle later and the
plate drivers start.} 0 -680 0 0 0.2 0.2 {}
T {In an expression on a device line, W means that device's own width.} 0 -580 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -520 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 40 -480 0 0 {name=p2 lab=BP}
C {devices/ipin.sym} 40 -440 0 0 {name=p3 lab=SAMPLE}
C {devices/ipin.sym} 40 -400 0 0 {name=p4 lab=RESET}
C {devices/iopin.sym} 40 -360 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 -320 0 0 {name=p6 lab=VSS}

T {Delay} 300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -400 0 0 {name=MP1 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up: with MC it holds
the switch 2 to 4 ns after RESET} 360 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -400 0 0 {name=p7 lab=SAMPLE}
C {devices/lab_pin.sym} 340 -430 0 1 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 340 -400 0 1 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 340 -370 0 1 {name=p10 lab=off}
C {sky130_fd_pr/pfet_01v8.sym} 320 -280 0 0 {name=MP2 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP1} 360 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -280 0 0 {name=p11 lab=RESET}
C {devices/lab_pin.sym} 340 -310 0 1 {name=p12 lab=VDD}
C {devices/lab_pin.sym} 340 -280 0 1 {name=p13 lab=VDD}
C {devices/lab_pin.sym} 340 -250 0 1 {name=p14 lab=off}
C {sky130_fd_pr/nfet_01v8.sym} 320 -160 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {closes the switch fast
when tracking starts} 360 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -160 0 0 {name=p15 lab=SAMPLE}
C {devices/lab_pin.sym} 340 -190 0 1 {name=p16 lab=off}
C {devices/lab_pin.sym} 340 -160 0 1 {name=p17 lab=VSS}
C {devices/lab_pin.sym} 340 -130 0 1 {name=p18 lab=stack}
C {sky130_fd_pr/nfet_01v8.sym} 320 -40 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MN1} 360 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -40 0 0 {name=p19 lab=RESET}
C {devices/lab_pin.sym} 340 -70 0 1 {name=p20 lab=stack}
C {devices/lab_pin.sym} 340 -40 0 1 {name=p21 lab=VSS}
C {devices/lab_pin.sym} 340 -10 0 1 {name=p22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 80 0 0 {name=MC W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {delay capacitor, about 17 fF} 360 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 80 0 0 {name=p23 lab=off}
C {devices/lab_pin.sym} 340 50 0 1 {name=p24 lab=VSS}
C {devices/lab_pin.sym} 340 80 0 1 {name=p25 lab=VSS}
C {devices/lab_pin.sym} 340 110 0 1 {name=p26 lab=VSS}

T {Sharp edges for the ramps} 700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -400 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 760 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -400 0 0 {name=p27 lab=off}
C {devices/lab_pin.sym} 740 -430 0 1 {name=p28 lab=VDD}
C {devices/lab_pin.sym} 740 -400 0 1 {name=p29 lab=VDD}
C {devices/lab_pin.sym} 740 -370 0 1 {name=p30 lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 720 -280 0 0 {name=MN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 760 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -280 0 0 {name=p31 lab=off}
C {devices/lab_pin.sym} 740 -310 0 1 {name=p32 lab=on}
C {devices/lab_pin.sym} 740 -280 0 1 {name=p33 lab=VSS}
C {devices/lab_pin.sym} 740 -250 0 1 {name=p34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -160 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 760 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -160 0 0 {name=p35 lab=on}
C {devices/lab_pin.sym} 740 -190 0 1 {name=p36 lab=VDD}
C {devices/lab_pin.sym} 740 -160 0 1 {name=p37 lab=VDD}
C {devices/lab_pin.sym} 740 -130 0 1 {name=p38 lab=open}
C {sky130_fd_pr/nfet_01v8.sym} 720 -40 0 0 {name=MN4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 760 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -40 0 0 {name=p39 lab=on}
C {devices/lab_pin.sym} 740 -70 0 1 {name=p40 lab=open}
C {devices/lab_pin.sym} 740 -40 0 1 {name=p41 lab=VSS}
C {devices/lab_pin.sym} 740 -10 0 1 {name=p42 lab=VSS}

T {Gate ramps} 1100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -400 0 0 {name=MP5 W=0.42 L="'min(16, max(0.5, 230 / units))'" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {closes the NMOS on a ramp like MP6, so the reset switch
holds TOP while the plates return to VIN} 1160 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=p43 lab=open}
C {devices/lab_pin.sym} 1140 -430 0 1 {name=p44 lab=VDD}
C {devices/lab_pin.sym} 1140 -400 0 1 {name=p45 lab=VDD}
C {devices/lab_pin.sym} 1140 -370 0 1 {name=p46 lab=gate_n}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -280 0 0 {name=MN5 W=0.42 L="'min(16, max(0.5, 700 / units))'" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ramp: W/L in proportion to units, L = 16 at most on the plates of
32 Cu and below. The ramp current sets the kick on VIN, 20 mV at fast,
and the MSB gates are off 42 ns after RESET at slow (input_kick)} 1160 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=p47 lab=open}
C {devices/lab_pin.sym} 1140 -310 0 1 {name=p48 lab=gate_n}
C {devices/lab_pin.sym} 1140 -280 0 1 {name=p49 lab=VSS}
C {devices/lab_pin.sym} 1140 -250 0 1 {name=p50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -160 0 0 {name=MP6 W=0.42 L="'min(16, max(0.5, 230 / units))'" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {ramp: as MN5, a third of its L for the PMOS mobility,
L = 0.5 at least on the plates of 256 Cu and above} 1160 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=p51 lab=on}
C {devices/lab_pin.sym} 1140 -190 0 1 {name=p52 lab=VDD}
C {devices/lab_pin.sym} 1140 -160 0 1 {name=p53 lab=VDD}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=p54 lab=gate_p}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -40 0 0 {name=MN6 W=0.42 L="'min(16, max(0.5, 700 / units))'" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {closes the PMOS on a ramp like MN5} 1160 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=p55 lab=on}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=p56 lab=gate_p}
C {devices/lab_pin.sym} 1140 -40 0 1 {name=p57 lab=VSS}
C {devices/lab_pin.sym} 1140 -10 0 1 {name=p58 lab=VSS}

T {Transmission gate} 1600 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -400 0 0 {name=MN7 W="'0.4375 * units'" L=0.35 nf="'max(1, floor(W / 7 + 0.5))'" mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {0.4375 um per Cu in 7 um fingers (224 um for 512 Cu), so every
plate has the MSB's tau of 0.32 ns at slow (sampling, slow).
lvt keeps the gate on near VIN = 0.9 V at ss, -40 C} 1660 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -400 0 0 {name=p59 lab=gate_n}
C {devices/lab_pin.sym} 1640 -430 0 1 {name=p60 lab=VIN}
C {devices/lab_pin.sym} 1640 -400 0 1 {name=p61 lab=VSS}
C {devices/lab_pin.sym} 1640 -370 0 1 {name=p62 lab=BP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -240 0 0 {name=MP7 W="'0.4375 * units'" L=0.35 nf="'max(1, floor(W / 7 + 0.5))'" mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as MN7} 1660 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -240 0 0 {name=p63 lab=gate_p}
C {devices/lab_pin.sym} 1640 -270 0 1 {name=p64 lab=VIN}
C {devices/lab_pin.sym} 1640 -240 0 1 {name=p65 lab=VDD}
C {devices/lab_pin.sym} 1640 -210 0 1 {name=p66 lab=BP}
