v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top-plate reset switch} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p_node lab=NODE}
C {devices/ipin.sym} -200 20 0 0 {name=p_reset lab=RESET}
C {devices/iopin.sym} -200 40 0 0 {name=p_vcm lab=VCM}
C {devices/iopin.sym} -200 60 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -200 80 0 0 {name=p_vss lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {minimum stage} -40 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {minimum stage} 160 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {drives one 4 um gate} 360 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {drives one 4 um gate} 560 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN3
W=4
L=0.15
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
T {three slices hold TOP, one holds X} 760 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=NODE}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP4
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {delays the dummy past the switch} 960 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=dummy_gate}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN4
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {delays the dummy past the switch} 1160 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=dummy_gate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN5
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {half the switch, one channel side each way} 1360 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=NODE}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=dummy_gate}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=NODE}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
