v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} 0 -1000 0 0 0.4 0.4 {}
T {Clock buffer. LATCH comes from a bridge and sees one small gate.} 200 -960 0 0 0.2 0.2 {}
T {The inputs sit at VCM, held there by the storage switches while RESET is high,
and follow the preamp through the coupling capacitors after it falls.} 200 -700 0 0 0.2 0.2 {}
T {NOR latch holds COMP while both StrongARM outputs sit low in reset.} 200 -280 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -920 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 40 -880 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} 40 -840 0 0 {name=p3 lab=RESET}
C {devices/iopin.sym} 40 -800 0 0 {name=p4 lab=VCM}
C {devices/ipin.sym} 40 -760 0 0 {name=p5 lab=LATCH}
C {devices/opin.sym} 40 -720 0 0 {name=p6 lab=COMP}
C {devices/iopin.sym} 40 -680 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 40 -640 0 0 {name=p8 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 300 -880 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -880 0 0 {name=l1 lab=LATCH}
C {devices/lab_pin.sym} 320 -910 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 320 -880 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l4 lab=latch_b}
C {sky130_fd_pr/nfet_01v8.sym} 300 -790 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -790 0 0 {name=l5 lab=LATCH}
C {devices/lab_pin.sym} 320 -820 0 1 {name=l6 lab=latch_b}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -760 0 1 {name=l8 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 460 -880 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -880 0 0 {name=l9 lab=latch_b}
C {devices/lab_pin.sym} 480 -910 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 480 -880 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 480 -850 0 1 {name=l12 lab=latch_buf}
C {sky130_fd_pr/nfet_01v8.sym} 460 -790 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -790 0 0 {name=l13 lab=latch_b}
C {devices/lab_pin.sym} 480 -820 0 1 {name=l14 lab=latch_buf}
C {devices/lab_pin.sym} 480 -790 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 480 -760 0 1 {name=l16 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 620 -880 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -880 0 0 {name=l17 lab=latch_buf}
C {devices/lab_pin.sym} 640 -910 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 640 -880 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 640 -850 0 1 {name=l20 lab=discharge}
C {sky130_fd_pr/nfet_01v8.sym} 620 -790 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -790 0 0 {name=l21 lab=latch_buf}
C {devices/lab_pin.sym} 640 -820 0 1 {name=l22 lab=discharge}
C {devices/lab_pin.sym} 640 -790 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 640 -760 0 1 {name=l24 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 800 -640 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -640 0 0 {name=l25 lab=discharge}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 820 -640 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 820 -610 0 1 {name=l28 lab=tail}
T {1/0.5 limits the tail current, so the input pair keeps a lower overdrive
at fast and M10, M11 add less offset. 0.5/1 resolves in 28 ns at slow, -40 C.} 860 -660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -540 0 0 {name=M8 W=48 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -540 0 0 {name=l29 lab=INP}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l30 lab=tail}
C {devices/lab_pin.sym} 720 -540 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 720 -510 0 1 {name=l32 lab=xn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -540 0 0 {name=M9 W=48 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -540 0 0 {name=l33 lab=INN}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} 920 -540 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 920 -510 0 1 {name=l36 lab=xp}
T {lvt, so the pair conducts from VCM at 1.62 V, -40 C. 48 um2 each
(1.6 mV sigma at 10.9 mV um) leaves 2.2 to 2.9 mV of latch offset
sigma, which the preamp and k = 0.8 divide by 8.5 (fast) to 11 (slow).
Drawn as four 12 um fingers a side in A B B A units with a dummy at each end.} 960 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=M10 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l38 lab=xn}
C {devices/lab_pin.sym} 720 -440 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l40 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 900 -440 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l42 lab=xp}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l44 lab=outp}
T {4 um halves the offset that 2 um devices add at fast} 960 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 -340 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l46 lab=outn}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -340 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -340 0 0 {name=l49 lab=outn}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l50 lab=outp}
C {devices/lab_pin.sym} 920 -340 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l52 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1100 -540 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -540 0 0 {name=l53 lab=discharge}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l54 lab=xn}
C {devices/lab_pin.sym} 1120 -540 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1120 -510 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -540 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -540 0 0 {name=l57 lab=discharge}
C {devices/lab_pin.sym} 1260 -570 0 1 {name=l58 lab=xp}
C {devices/lab_pin.sym} 1260 -540 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1260 -510 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -420 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l61 lab=discharge}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l62 lab=outn}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -420 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l65 lab=discharge}
C {devices/lab_pin.sym} 1260 -450 0 1 {name=l66 lab=outp}
C {devices/lab_pin.sym} 1260 -420 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1260 -390 0 1 {name=l68 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 300 -220 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l72 lab=nor_q}
C {sky130_fd_pr/pfet_01v8.sym} 300 -140 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l73 lab=qb}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l74 lab=nor_q}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l76 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l78 lab=q}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -50 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l81 lab=qb}
C {devices/lab_pin.sym} 460 -80 0 1 {name=l82 lab=q}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 460 -20 0 1 {name=l84 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 640 -220 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l85 lab=outp}
C {devices/lab_pin.sym} 660 -250 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 660 -220 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 660 -190 0 1 {name=l88 lab=nor_qb}
C {sky130_fd_pr/pfet_01v8.sym} 640 -140 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 660 -170 0 1 {name=l90 lab=nor_qb}
C {devices/lab_pin.sym} 660 -140 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 660 -110 0 1 {name=l92 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 640 -50 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l93 lab=outp}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l94 lab=qb}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 660 -20 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -50 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -50 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l98 lab=qb}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 800 -20 0 1 {name=l100 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -220 0 0 {name=M26 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l101 lab=qb}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l104 lab=COMP}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l105 lab=qb}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l106 lab=COMP}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l108 lab=VSS}


T {Storage switches} 1400 -700 0 0 0.3 0.3 {}
T {RESET drives these gates directly. The TOP reset switch takes RESET through two
inverters, so a falling RESET turns these off first at any edge rate: an NMOS passing
VCM opens once its gate falls below VCM + Vth (1.1 V or more), before the first
inverter of the reset switch toggles near VDD/2. The sampling instant therefore stays
the opening of the TOP switch.} 1400 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -480 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/0.15 settles 0.5 pF within 2 ns at slow, and its
charge injection mismatch is below 0.01 mV at TOP} 1460 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -480 0 0 {name=l109 lab=RESET}
C {devices/lab_pin.sym} 1440 -510 0 1 {name=l110 lab=INP}
C {devices/lab_pin.sym} 1440 -480 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1440 -450 0 1 {name=l112 lab=VCM}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -360 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as M28} 1460 -380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -360 0 0 {name=l113 lab=RESET}
C {devices/lab_pin.sym} 1440 -390 0 1 {name=l114 lab=INN}
C {devices/lab_pin.sym} 1440 -360 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l116 lab=VCM}
