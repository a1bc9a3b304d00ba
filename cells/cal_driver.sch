v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration plate driver for one plate of units Cu} 0 -900 0 0 0.4 0.4 {}
T {D high drives the plate to VREF while FINE is low and to VCM while FINE is high. D low drives it to VSS.
Each leg's gate turns on only once the gates of the other two legs are seen off, and turns off without
waiting, so no two legs conduct together when D or FINE changes. The VCM leg takes its charge from the
VCM pin, which also resets TOP and X. Plates too small for a width above 0.42 um get the minimum device
and settle first.} 0 -860 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -760 0 0 {name=p1 lab=PLATE}
C {devices/ipin.sym} 40 -720 0 0 {name=p2 lab=D}
C {devices/ipin.sym} 40 -680 0 0 {name=p3 lab=FINE}
C {devices/iopin.sym} 40 -640 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} 40 -600 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} 40 -560 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 -520 0 0 {name=p7 lab=VSS}
T {Inputs} 280 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -640 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, logic only} 340 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -640 0 0 {name=p8 lab=D}
C {devices/lab_pin.sym} 320 -670 0 1 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 320 -640 0 1 {name=p10 lab=VDD}
C {devices/lab_pin.sym} 320 -610 0 1 {name=p11 lab=not_d}
C {sky130_fd_pr/nfet_01v8.sym} 300 -520 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MP1} 340 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -520 0 0 {name=p12 lab=D}
C {devices/lab_pin.sym} 320 -550 0 1 {name=p13 lab=not_d}
C {devices/lab_pin.sym} 320 -520 0 1 {name=p14 lab=VSS}
C {devices/lab_pin.sym} 320 -490 0 1 {name=p15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -360 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP1} 340 -380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -360 0 0 {name=p16 lab=FINE}
C {devices/lab_pin.sym} 320 -390 0 1 {name=p17 lab=VDD}
C {devices/lab_pin.sym} 320 -360 0 1 {name=p18 lab=VDD}
C {devices/lab_pin.sym} 320 -330 0 1 {name=p19 lab=not_fine}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MP1} 340 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -240 0 0 {name=p20 lab=FINE}
C {devices/lab_pin.sym} 320 -270 0 1 {name=p21 lab=not_fine}
C {devices/lab_pin.sym} 320 -240 0 1 {name=p22 lab=VSS}
C {devices/lab_pin.sym} 320 -210 0 1 {name=p23 lab=VSS}
T {VREF leg gate} 680 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -640 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum: the weak four-high stack puts the
NOR threshold near the NMOS threshold, so a leg's
gate counts as off only once it is below it} 740 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -640 0 0 {name=p24 lab=not_d}
C {devices/lab_pin.sym} 720 -670 0 1 {name=p25 lab=VDD}
C {devices/lab_pin.sym} 720 -640 0 1 {name=p26 lab=VDD}
C {devices/lab_pin.sym} 720 -610 0 1 {name=p27 lab=ref_stack1}
C {sky130_fd_pr/pfet_01v8.sym} 700 -520 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP3} 740 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -520 0 0 {name=p28 lab=FINE}
C {devices/lab_pin.sym} 720 -550 0 1 {name=p29 lab=ref_stack1}
C {devices/lab_pin.sym} 720 -520 0 1 {name=p30 lab=VDD}
C {devices/lab_pin.sym} 720 -490 0 1 {name=p31 lab=ref_stack2}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP3} 740 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -400 0 0 {name=p32 lab=low_gate}
C {devices/lab_pin.sym} 720 -430 0 1 {name=p33 lab=ref_stack2}
C {devices/lab_pin.sym} 720 -400 0 1 {name=p34 lab=VDD}
C {devices/lab_pin.sym} 720 -370 0 1 {name=p35 lab=ref_stack3}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 0 {name=MP6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP3} 740 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -280 0 0 {name=p36 lab=cm_gate}
C {devices/lab_pin.sym} 720 -310 0 1 {name=p37 lab=ref_stack3}
C {devices/lab_pin.sym} 720 -280 0 1 {name=p38 lab=VDD}
C {devices/lab_pin.sym} 720 -250 0 1 {name=p39 lab=ref_on}
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum, logic only} 740 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -140 0 0 {name=p40 lab=not_d}
C {devices/lab_pin.sym} 720 -170 0 1 {name=p41 lab=ref_on}
C {devices/lab_pin.sym} 720 -140 0 1 {name=p42 lab=VSS}
C {devices/lab_pin.sym} 720 -110 0 1 {name=p43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -20 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MN3} 740 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 -20 0 0 {name=p44 lab=FINE}
C {devices/lab_pin.sym} 720 -50 0 1 {name=p45 lab=ref_on}
C {devices/lab_pin.sym} 720 -20 0 1 {name=p46 lab=VSS}
C {devices/lab_pin.sym} 720 10 0 1 {name=p47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MN3} 740 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 100 0 0 {name=p48 lab=low_gate}
C {devices/lab_pin.sym} 720 70 0 1 {name=p49 lab=ref_on}
C {devices/lab_pin.sym} 720 100 0 1 {name=p50 lab=VSS}
C {devices/lab_pin.sym} 720 130 0 1 {name=p51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 220 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MN3} 740 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 220 0 0 {name=p52 lab=cm_gate}
C {devices/lab_pin.sym} 720 190 0 1 {name=p53 lab=ref_on}
C {devices/lab_pin.sym} 720 220 0 1 {name=p54 lab=VSS}
C {devices/lab_pin.sym} 720 250 0 1 {name=p55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -640 0 0 {name=MP7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum, drives a few fF of gate} 1040 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -640 0 0 {name=p56 lab=ref_on}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=p57 lab=VDD}
C {devices/lab_pin.sym} 1020 -640 0 1 {name=p58 lab=VDD}
C {devices/lab_pin.sym} 1020 -610 0 1 {name=p59 lab=ref_gate}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -520 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MP7} 1040 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -520 0 0 {name=p60 lab=ref_on}
C {devices/lab_pin.sym} 1020 -550 0 1 {name=p61 lab=ref_gate}
C {devices/lab_pin.sym} 1020 -520 0 1 {name=p62 lab=VSS}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=p63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -360 0 0 {name=MP8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum: senses the VREF leg gate itself,
so the other legs wait until it is high} 1040 -380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -360 0 0 {name=p64 lab=ref_gate}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=p65 lab=VDD}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=p66 lab=VDD}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=p67 lab=ref_sense}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MP8} 1040 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -240 0 0 {name=p68 lab=ref_gate}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=p69 lab=ref_sense}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=p70 lab=VSS}
C {devices/lab_pin.sym} 1020 -210 0 1 {name=p71 lab=VSS}
T {VCM leg gate} 1380 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -640 0 0 {name=MP9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP3} 1440 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -640 0 0 {name=p72 lab=not_d}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=p73 lab=VDD}
C {devices/lab_pin.sym} 1420 -640 0 1 {name=p74 lab=VDD}
C {devices/lab_pin.sym} 1420 -610 0 1 {name=p75 lab=cm_stack1}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -520 0 0 {name=MP10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP3} 1440 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -520 0 0 {name=p76 lab=not_fine}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=p77 lab=cm_stack1}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=p78 lab=VDD}
C {devices/lab_pin.sym} 1420 -490 0 1 {name=p79 lab=cm_stack2}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MP11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP3} 1440 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=p80 lab=low_gate}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=p81 lab=cm_stack2}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=p82 lab=VDD}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=p83 lab=cm_stack3}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -280 0 0 {name=MP12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP3} 1440 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=p84 lab=ref_sense}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=p85 lab=cm_stack3}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=p86 lab=VDD}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=p87 lab=cm_gate}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -140 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MN3} 1440 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=p88 lab=not_d}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=p89 lab=cm_gate}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=p90 lab=VSS}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=p91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -20 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MN3} 1440 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=p92 lab=not_fine}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=p93 lab=cm_gate}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=p94 lab=VSS}
C {devices/lab_pin.sym} 1420 10 0 1 {name=p95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MN3} 1440 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 100 0 0 {name=p96 lab=low_gate}
C {devices/lab_pin.sym} 1420 70 0 1 {name=p97 lab=cm_gate}
C {devices/lab_pin.sym} 1420 100 0 1 {name=p98 lab=VSS}
C {devices/lab_pin.sym} 1420 130 0 1 {name=p99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MN3} 1440 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 220 0 0 {name=p100 lab=ref_sense}
C {devices/lab_pin.sym} 1420 190 0 1 {name=p101 lab=cm_gate}
C {devices/lab_pin.sym} 1420 220 0 1 {name=p102 lab=VSS}
C {devices/lab_pin.sym} 1420 250 0 1 {name=p103 lab=VSS}
T {Low leg gate} 1780 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -640 0 0 {name=MP13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP3} 1840 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -640 0 0 {name=p104 lab=D}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=p105 lab=VDD}
C {devices/lab_pin.sym} 1820 -640 0 1 {name=p106 lab=VDD}
C {devices/lab_pin.sym} 1820 -610 0 1 {name=p107 lab=low_stack1}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -520 0 0 {name=MP14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP3} 1840 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -520 0 0 {name=p108 lab=cm_gate}
C {devices/lab_pin.sym} 1820 -550 0 1 {name=p109 lab=low_stack1}
C {devices/lab_pin.sym} 1820 -520 0 1 {name=p110 lab=VDD}
C {devices/lab_pin.sym} 1820 -490 0 1 {name=p111 lab=low_stack2}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MP15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP3} 1840 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=p112 lab=ref_sense}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=p113 lab=low_stack2}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=p114 lab=VDD}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=p115 lab=low_gate}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -260 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MN3} 1840 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -260 0 0 {name=p116 lab=D}
C {devices/lab_pin.sym} 1820 -290 0 1 {name=p117 lab=low_gate}
C {devices/lab_pin.sym} 1820 -260 0 1 {name=p118 lab=VSS}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=p119 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -140 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MN3} 1840 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -140 0 0 {name=p120 lab=cm_gate}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=p121 lab=low_gate}
C {devices/lab_pin.sym} 1820 -140 0 1 {name=p122 lab=VSS}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=p123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -20 0 0 {name=MN15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as MN3} 1840 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -20 0 0 {name=p124 lab=ref_sense}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=p125 lab=low_gate}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=p126 lab=VSS}
C {devices/lab_pin.sym} 1820 10 0 1 {name=p127 lab=VSS}
T {Output legs} 2180 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -640 0 0 {name=MP16 W="'max(0.42, units / 8)'" L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2 um per 16 Cu: VREF leaves it 1.2 V of gate
drive with its body on VDD, so it is the slowest
leg (99% into 60 fF in 5.5 ns at slow)} 2240 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 -640 0 0 {name=p128 lab=ref_gate}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=p129 lab=VREF}
C {devices/lab_pin.sym} 2220 -640 0 1 {name=p130 lab=VDD}
C {devices/lab_pin.sym} 2220 -610 0 1 {name=p131 lab=PLATE}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -440 0 0 {name=MN16 W="'max(0.42, units / 16)'" L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1 um per 16 Cu: the gate at VDD still gives 1 V
over VCM at 1.62 V (99% in 2.7 ns at slow)} 2240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 -440 0 0 {name=p132 lab=cm_gate}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=p133 lab=PLATE}
C {devices/lab_pin.sym} 2220 -440 0 1 {name=p134 lab=VSS}
C {devices/lab_pin.sym} 2220 -410 0 1 {name=p135 lab=VCM}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -240 0 0 {name=MN17 W="'max(0.42, units / 32)'" L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.5 um per 16 Cu, full VDD of gate drive
(99% in 2 ns at slow)} 2240 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2180 -240 0 0 {name=p136 lab=low_gate}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=p137 lab=PLATE}
C {devices/lab_pin.sym} 2220 -240 0 1 {name=p138 lab=VSS}
C {devices/lab_pin.sym} 2220 -210 0 1 {name=p139 lab=VSS}
