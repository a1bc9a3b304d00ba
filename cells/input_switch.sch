v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input switch for one plate of units Cu} 0 -720 0 0 0.4 0.4 {}
T {The switch opens when SAMPLE falls, a cycle after RESET, and ramps its gates through
current limiters: TOP floats by then, so all the channel charge leaves through VIN and its
200 ohm source, and the ramp current sets the kick on VIN. OPENED is shared by every switch
and rises only when all their NMOS gates are below the lvt threshold. HOLD then lets this
plate's driver go, so the drivers never meet a closed switch and all start together.} 0 -680 0 0 0.2 0.2 {}
T {In an expression on a device line, W means that device's own width.} 0 -580 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -520 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 40 -480 0 0 {name=p2 lab=BP}
C {devices/ipin.sym} 40 -440 0 0 {name=p3 lab=SAMPLE}
C {devices/iopin.sym} 40 -400 0 0 {name=p4 lab=OPENED}
C {devices/opin.sym} 40 -360 0 0 {name=p5 lab=HOLD}
C {devices/iopin.sym} 40 -320 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 -280 0 0 {name=p63 lab=VSS}

T {SAMPLE inverted} 300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -400 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 360 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -400 0 0 {name=p7 lab=SAMPLE}
C {devices/lab_pin.sym} 340 -430 0 1 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 340 -400 0 1 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 340 -370 0 1 {name=p10 lab=sample_b}
C {sky130_fd_pr/nfet_01v8.sym} 320 -280 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 360 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -280 0 0 {name=p11 lab=SAMPLE}
C {devices/lab_pin.sym} 340 -310 0 1 {name=p12 lab=sample_b}
C {devices/lab_pin.sym} 340 -280 0 1 {name=p13 lab=VSS}
C {devices/lab_pin.sym} 340 -250 0 1 {name=p14 lab=VSS}

T {NMOS gate} 700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -400 0 0 {name=MP2 W=0.42 L="'min(16, max(0.5, 230 / units))'" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {closes the switch on a ramp, so the reset switch holds
TOP while the plates return to VIN; L in inverse
proportion to units, 16 at most} 760 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -400 0 0 {name=p15 lab=sample_b}
C {devices/lab_pin.sym} 740 -430 0 1 {name=p16 lab=VDD}
C {devices/lab_pin.sym} 740 -400 0 1 {name=p17 lab=VDD}
C {devices/lab_pin.sym} 740 -370 0 1 {name=p18 lab=gate_n}
C {sky130_fd_pr/nfet_01v8.sym} 720 -280 0 0 {name=MN2 W="'max(0.42, units / 228)'" L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {opens the switch into MN3} 760 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -280 0 0 {name=p19 lab=sample_b}
C {devices/lab_pin.sym} 740 -310 0 1 {name=p20 lab=gate_n}
C {devices/lab_pin.sym} 740 -280 0 1 {name=p21 lab=VSS}
C {devices/lab_pin.sym} 740 -250 0 1 {name=p22 lab=limit_n}
C {sky130_fd_pr/nfet_01v8.sym} 720 -160 0 0 {name=MN3 W=0.42 L="'min(16, max(0.15, 230 / units))'" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {current limiter with a fixed gate, so no edge couples through its
channel: W/L in proportion to units, 16 at most on the plates of 16 Cu
and below. Its current sets the kick on VIN} 760 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -160 0 0 {name=p23 lab=VDD}
C {devices/lab_pin.sym} 740 -190 0 1 {name=p24 lab=limit_n}
C {devices/lab_pin.sym} 740 -160 0 1 {name=p25 lab=VSS}
C {devices/lab_pin.sym} 740 -130 0 1 {name=p26 lab=VSS}

T {PMOS gate} 1100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -400 0 0 {name=MN4 W=0.42 L="'min(16, max(0.5, 700 / units))'" nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {closes the switch on a ramp like MP2} 1160 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=p27 lab=SAMPLE}
C {devices/lab_pin.sym} 1140 -430 0 1 {name=p28 lab=gate_p}
C {devices/lab_pin.sym} 1140 -400 0 1 {name=p29 lab=VSS}
C {devices/lab_pin.sym} 1140 -370 0 1 {name=p30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -280 0 0 {name=MP4 W="'max(0.42, units / 114)'" L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {opens the switch from MP5} 1160 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=p31 lab=SAMPLE}
C {devices/lab_pin.sym} 1140 -310 0 1 {name=p32 lab=limit_p}
C {devices/lab_pin.sym} 1140 -280 0 1 {name=p33 lab=VDD}
C {devices/lab_pin.sym} 1140 -250 0 1 {name=p34 lab=gate_p}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -160 0 0 {name=MP5 W=1.26 L="'min(16, max(0.45, 230 / units))'" nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {limiter as MN3 with three times its width, so the PMOS is
always open before the NMOS that the sense watches} 1160 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=p35 lab=VSS}
C {devices/lab_pin.sym} 1140 -190 0 1 {name=p36 lab=VDD}
C {devices/lab_pin.sym} 1140 -160 0 1 {name=p37 lab=VDD}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=p38 lab=limit_p}

T {Transmission gate} 1600 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -400 0 0 {name=MN6 W="'0.4375 * units'" L=0.35 nf="'max(1, floor(W / 7 + 0.5))'" mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {0.4375 um per Cu in 7 um fingers (224 um for 512 Cu), so every
plate has the MSB's time constant. lvt keeps the gate on
near VIN = 0.9 V at ss, -40 C} 1660 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -400 0 0 {name=p39 lab=gate_n}
C {devices/lab_pin.sym} 1640 -430 0 1 {name=p40 lab=VIN}
C {devices/lab_pin.sym} 1640 -400 0 1 {name=p41 lab=VSS}
C {devices/lab_pin.sym} 1640 -370 0 1 {name=p42 lab=BP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -240 0 0 {name=MP6 W="'0.4375 * units'" L=0.35 nf="'max(1, floor(W / 7 + 0.5))'" mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as MN6} 1660 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -240 0 0 {name=p43 lab=gate_p}
C {devices/lab_pin.sym} 1640 -270 0 1 {name=p44 lab=VIN}
C {devices/lab_pin.sym} 1640 -240 0 1 {name=p45 lab=VDD}
C {devices/lab_pin.sym} 1640 -210 0 1 {name=p46 lab=BP}

T {Open sense} 2100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 -400 0 0 {name=MN7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt like MN6 and strong against the pull-ups of all the
switches, so it lets go only below the switch's own threshold} 2160 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 -400 0 0 {name=p47 lab=gate_n}
C {devices/lab_pin.sym} 2140 -430 0 1 {name=p48 lab=OPENED}
C {devices/lab_pin.sym} 2140 -400 0 1 {name=p49 lab=VSS}
C {devices/lab_pin.sym} 2140 -370 0 1 {name=p50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -280 0 0 {name=MP7 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up of a few uA, one in each switch, off while
tracking so that it draws no current against MN7} 2160 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 -280 0 0 {name=p51 lab=SAMPLE}
C {devices/lab_pin.sym} 2140 -310 0 1 {name=p52 lab=VDD}
C {devices/lab_pin.sym} 2140 -280 0 1 {name=p53 lab=VDD}
C {devices/lab_pin.sym} 2140 -250 0 1 {name=p54 lab=OPENED}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -400 0 0 {name=MP8 W="'max(1, units / 32)'" L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives HOLD into the plate's driver, 1 um per 32 Cu like that driver's
gates, so every HOLD falls at the same moment} 2460 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -400 0 0 {name=p55 lab=OPENED}
C {devices/lab_pin.sym} 2440 -430 0 1 {name=p56 lab=VDD}
C {devices/lab_pin.sym} 2440 -400 0 1 {name=p57 lab=VDD}
C {devices/lab_pin.sym} 2440 -370 0 1 {name=p58 lab=HOLD}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -280 0 0 {name=MN8 W="'max(0.5, units / 64)'" L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {half of MP8} 2460 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -280 0 0 {name=p59 lab=OPENED}
C {devices/lab_pin.sym} 2440 -310 0 1 {name=p60 lab=HOLD}
C {devices/lab_pin.sym} 2440 -280 0 1 {name=p61 lab=VSS}
C {devices/lab_pin.sym} 2440 -250 0 1 {name=p62 lab=VSS}
