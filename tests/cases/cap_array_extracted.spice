* cap_array, extracted by Magic
* Written for the tests in the form that signoff extract gives, with the units of each
* plate folded into one line with m= to keep it short. Known errors: 3 Cu of wiring
* on C9, 1 Cu on C6, 10 fF from TOP to X beside the bridge.
.subckt cap_array TOP X B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BD K4 K3 K2 K1 K0 VSS
X0 TOP B9 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=512
X1 TOP B8 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=256
X2 TOP B7 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=128
X3 TOP B6 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=64
X4 TOP B5 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=32
X5 TOP B4 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=16
X6 TOP B3 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=8
X7 TOP B2 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=4
X8 TOP B1 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X9 TOP B1 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X10 TOP B0 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X11 TOP BD sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X12 X K4 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=16
X13 X K3 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=8
X14 X K2 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=4
X15 X K1 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=2
X16 X K0 sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
X17 TOP X sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5 m=12
X18 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5
Cw0 TOP B9 1.6335e-14
Cw1 B6 TOP 5.445e-15
Cw2 TOP X 1e-14
Cw3 TOP VSS 2e-13
Cw4 TOP untied_substrate 1e-14
Cw5 X VSS 1.5e-14
Cw6 X untied_substrate 5e-15
Cw7 B3 X 1e-15
Cw8 B9 VSS 1e-13
Cw9 B9 B8 3e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_array
