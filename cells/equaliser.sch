v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamp output equaliser} 0 -1000 0 0 0.4 0.4 {}
T {Shorts the preamp outputs for a few nanoseconds after each LATCH fall, the start of a
trial, so that no trial starts from the saturated outputs of the one before. The preamp's
output time constant of about 7 ns at slow would otherwise leave several millivolts of
the last trial at the next decision. The clamp keeps a saturating trial from pushing the
pair and its tail into triode, whose common-source charge would lift both outputs and,
through the pair's gate-drain capacitance, move TOP.} 0 -960 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -760 0 0 {name=p1 lab=LATCH}
C {devices/iopin.sym} 40 -720 0 0 {name=p2 lab=OUTP}
C {devices/iopin.sym} 40 -680 0 0 {name=p3 lab=OUTN}
C {devices/iopin.sym} 40 -640 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -600 0 0 {name=p5 lab=VSS}

T {Pulse timer} 300 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -660 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {well below R1} 360 -680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -660 0 0 {name=l1 lab=LATCH}
C {devices/lab_pin.sym} 340 -690 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 340 -660 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 340 -630 0 1 {name=l4 lab=charge}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -660 0 0 {name=R1 L=32 model=res_high_po_0p35 spiceprefix=X mult=1}
T {36 kOhm, with C1 a pulse of about 5.5 ns at
typical that follows the passives, not the devices} 520 -700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 -690 0 1 {name=l67 lab=charge}
C {devices/lab_pin.sym} 480 -630 0 1 {name=l68 lab=ramp}
C {devices/lab_pin.sym} 460 -660 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -540 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clears the ramp within 1 ns of LATCH rising} 360 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -540 0 0 {name=l5 lab=LATCH}
C {devices/lab_pin.sym} 340 -570 0 1 {name=l6 lab=ramp}
C {devices/lab_pin.sym} 340 -540 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 -510 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -420 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=8.6 MF=1 spiceprefix=X}
T {about 0.18 pF} 360 -440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l9 lab=ramp}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l10 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 620 -660 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {smallest inverter} 660 -680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -660 0 0 {name=l11 lab=ramp}
C {devices/lab_pin.sym} 640 -690 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 640 -660 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 640 -630 0 1 {name=l14 lab=late}
C {sky130_fd_pr/nfet_01v8.sym} 620 -540 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -540 0 0 {name=l15 lab=ramp}
C {devices/lab_pin.sym} 640 -570 0 1 {name=l16 lab=late}
C {devices/lab_pin.sym} 640 -540 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 640 -510 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 -660 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {sharpens the slow ramp} 860 -680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -660 0 0 {name=l19 lab=late}
C {devices/lab_pin.sym} 840 -690 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 840 -660 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l22 lab=late_b}
C {sky130_fd_pr/nfet_01v8.sym} 820 -540 0 0 {name=MN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -540 0 0 {name=l23 lab=late}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l24 lab=late_b}
C {devices/lab_pin.sym} 840 -540 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 840 -510 0 1 {name=l26 lab=VSS}

T {Pulse: EQ is high while LATCH is low and late_b has not risen yet} 1100 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -700 0 0 {name=MP4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the nfets, two in series} 1160 -720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -700 0 0 {name=l27 lab=LATCH}
C {devices/lab_pin.sym} 1140 -730 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1140 -700 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1140 -670 0 1 {name=l30 lab=nor_mid}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -600 0 0 {name=MP5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MP4} 1160 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -600 0 0 {name=l31 lab=late_b}
C {devices/lab_pin.sym} 1140 -630 0 1 {name=l32 lab=nor_mid}
C {devices/lab_pin.sym} 1140 -600 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1140 -570 0 1 {name=l34 lab=eq}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -480 0 0 {name=MN4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds EQ low while LATCH is high} 1160 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -480 0 0 {name=l35 lab=LATCH}
C {devices/lab_pin.sym} 1140 -510 0 1 {name=l36 lab=eq}
C {devices/lab_pin.sym} 1140 -480 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1140 -450 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -480 0 0 {name=MN5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ends the pulse when late_b rises} 1360 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -480 0 0 {name=l39 lab=late_b}
C {devices/lab_pin.sym} 1340 -510 0 1 {name=l40 lab=eq}
C {devices/lab_pin.sym} 1340 -480 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1340 -450 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -340 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the pfet of the switch} 1160 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1100 -340 0 0 {name=l43 lab=eq}
C {devices/lab_pin.sym} 1140 -370 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1140 -340 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1140 -310 0 1 {name=l46 lab=eq_b}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -220 0 0 {name=MN6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l47 lab=eq}
C {devices/lab_pin.sym} 1140 -250 0 1 {name=l48 lab=eq_b}
C {devices/lab_pin.sym} 1140 -220 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1140 -190 0 1 {name=l50 lab=VSS}

T {Output switch and clamp} 1700 -780 0 0 0.3 0.3 {}
T {The outputs sit near 0.75 V, but one of them is near 1.2 V when a pulse starts after a
saturating trial, where the nfet alone would barely conduct at 1.62 V.} 1700 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -600 0 0 {name=MN7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {about 1 kOhm with MP7 against
the 26 kOhm loads} 1760 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -600 0 0 {name=l51 lab=eq}
C {devices/lab_pin.sym} 1740 -630 0 1 {name=l52 lab=OUTP}
C {devices/lab_pin.sym} 1740 -600 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1740 -570 0 1 {name=l54 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -460 0 0 {name=MP7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as MN7, so their channel charges
cancel when the switch opens} 1760 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -460 0 0 {name=l55 lab=eq_b}
C {devices/lab_pin.sym} 1740 -490 0 1 {name=l56 lab=OUTN}
C {devices/lab_pin.sym} 1740 -460 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1740 -430 0 1 {name=l58 lab=OUTP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 -600 0 0 {name=MN8 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt diode, clamps OUTP - OUTN near
one threshold, far above any decision} 2060 -620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -600 0 0 {name=l59 lab=OUTP}
C {devices/lab_pin.sym} 2040 -630 0 1 {name=l60 lab=OUTP}
C {devices/lab_pin.sym} 2040 -600 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 2040 -570 0 1 {name=l62 lab=OUTN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 -460 0 0 {name=MN9 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {as MN8, the other way} 2060 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -460 0 0 {name=l63 lab=OUTN}
C {devices/lab_pin.sym} 2040 -490 0 1 {name=l64 lab=OUTN}
C {devices/lab_pin.sym} 2040 -460 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2040 -430 0 1 {name=l66 lab=OUTP}
