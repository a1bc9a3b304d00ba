v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input switch, one 32 Cu slice} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p_vin lab=VIN}
C {devices/iopin.sym} -200 20 0 0 {name=p_bp lab=BP}
C {devices/ipin.sym} -200 40 0 0 {name=p_sample lab=SAMPLE}
C {devices/iopin.sym} -200 60 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -200 80 0 0 {name=p_vss lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
T {weak pull-up, slow PMOS turn-off} -40 50 0 0 0.2 0.2 {}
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
T {weak pull-up, slow PMOS turn-off} 160 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=SAMPLE}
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
T {weak pull-down, slow NMOS turn-off} 360 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
T {weak pull-down, slow NMOS turn-off} 560 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN3
W=14
L=0.35
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {16 slices on the MSB plate, tau 0.34 ns (sampling, slow)} 760 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP3
W=14
L=0.35
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt keeps the gate on near VIN = 0.9 V at ss, -40 C} 960 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
