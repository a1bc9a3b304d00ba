v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamp bias} 0 -320 0 0 0.4 0.4 {}
T {Wide lvt diode near weak inversion keeps Vsg low, so the current
falls less at ss, 1.62 V, -40 C with the resistor at its high corner.
One fifth of the preamp tail, L = 2 as there.} 300 -280 0 0 0.2 0.2 {}
T {About 98 kOhm for 12.8 uA at tt (preamp_bias, tt).} 560 -160 0 0 0.2 0.2 {}
C {devices/opin.sym} 40 -180 0 0 {name=p1 lab=BIAS}
C {devices/iopin.sym} 40 -140 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 40 -100 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -160 0 0 {name=M1
W=80
L=2
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -160 0 0 {name=p4 lab=BIAS}
C {devices/lab_pin.sym} 320 -190 0 1 {name=p5 lab=VDD}
C {devices/lab_pin.sym} 320 -160 0 1 {name=p6 lab=VDD}
C {devices/lab_pin.sym} 320 -130 0 1 {name=p7 lab=BIAS}
C {sky130_fd_pr/res_high_po.sym} 500 -160 0 0 {name=R1
W=1
L=300
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 500 -190 0 1 {name=p8 lab=BIAS}
C {devices/lab_pin.sym} 500 -130 0 1 {name=p9 lab=VSS}
C {devices/lab_pin.sym} 480 -160 0 0 {name=p10 lab=VSS}
