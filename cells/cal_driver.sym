v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=16"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 80 0 100 0 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -40 -80 -40 -60 {}
L 4 -10 -80 -10 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
B 5 97.5 -2.5 102.5 2.5 {name=PLATE dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=FINE dir=in}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VREF dir=inout}
B 5 -12.5 -82.5 -7.5 -77.5 {name=VCM dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -15 0 0 0.25 0.25 {}
T {@name units=@units} -75 35 0 0 0.2 0.2 {}
T {PLATE} 45 -5 0 0 0.15 0.15 {}
T {D} -75 -25 0 0 0.15 0.15 {}
T {FINE} -75 15 0 0 0.15 0.15 {}
T {VREF} -55 -55 0 0 0.15 0.15 {}
T {VCM} -20 -55 0 0 0.15 0.15 {}
T {VDD} 12 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
