v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bottom-plate driver, one 64 Cu slice} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p_bp lab=BP}
C {devices/ipin.sym} -200 20 0 0 {name=p_d lab=D}
C {devices/ipin.sym} -200 40 0 0 {name=p_sample lab=SAMPLE}
C {devices/iopin.sym} -200 60 0 0 {name=p_vref lab=VREF}
C {devices/iopin.sym} -200 80 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -200 100 0 0 {name=p_vss lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=0.42
L=1.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {weak pull-up} -40 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {weak pull-up} 160 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=SAMPLE}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP7
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {weak pull-down} 360 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN7
W=0.42
L=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {weak pull-down} 560 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP8
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {minimum stage} 760 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN8
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {minimum stage} 960 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {minimum stage} 1160 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP3
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {minimum stage} 1360 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {minimum stage} 1560 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN3
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {minimum stage} 1760 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN4
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {minimum stage} 1960 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MN5
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {minimum stage} 2160 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP4
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {minimum stage} 2360 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l49 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l50 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MP5
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {minimum stage} 2560 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l53 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l54 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l55 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MP6
W=16
L=0.15
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
T {wide, since VREF leaves it less gate drive} 2760 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l57 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l58 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l59 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MN6
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {minimum that keeps its resistance low} 2960 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l61 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l62 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 0 0 0 {name=R1
L=1.0
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {about 2 kohm, 1 ns with 64 Cu at ss, -40 C} 3160 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l65 sig_type=std_logic lab=high}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l66 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 0 0 0 {name=R2
L=1.9
model=res_high_po_0p35
spiceprefix=X
mult=1
}
T {longer, so a falling plate is no faster than a held one} 3360 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l68 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l69 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l70 sig_type=std_logic lab=VSS}
