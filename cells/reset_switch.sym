v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname width=@width"
template="name=x1 width=4"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=NODE dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=RESET dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=VCM dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name width=@width} -75 35 0 0 0.2 0.2 {}
T {NODE} -75 -25 0 0 0.15 0.15 {}
T {RESET} -75 15 0 0 0.15 0.15 {}
T {VCM} 55 -25 0 0 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
