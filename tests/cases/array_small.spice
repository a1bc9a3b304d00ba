* small array for the capacitance tests
.subckt units TOP X B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BD K4 K3 K2 K1 K0
xc9 TOP B9 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=512 m=512
xc8 TOP B8 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=256 m=256
xc7 TOP B7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=128 m=128
xc6 TOP B6 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=64 m=64
xc5 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=32 m=32
xc4 TOP B4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=16 m=16
xc3 TOP B3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=8 m=8
xc2 TOP B2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=4 m=4
xc1 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=2 m=2
xc0 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
xcd TOP BD sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
xk4 X K4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=16 m=16
xk3 X K3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=8 m=8
xk2 X K2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=4 m=4
xk1 X K1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=2 m=2
xk0 X K0
+ sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1 m=1
xbridge X TOP sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=12 m=12
.ends units

.subckt wrapper TOP B9 B6
xarray TOP x B9 b8 b7 B6 b5 b4 b3 b2 b1 b0 bd k4 k3 k2 k1 k0 units
* wire on X
cwire x 0 10f
.ends wrapper
