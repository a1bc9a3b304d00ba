* input switch sampling bench

.include $ROOT/spice/cdac.spice
.include $ROOT/spice/comparator.spice

* Supplies, reference and common mode
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_ideal 0 {vref}
rref vref_ideal vref_wire 2
lref vref_wire vref 1n
vcm vcm_ideal 0 {vcm}
rcm vcm_ideal vcm_wire 2
lcm vcm_wire vcm 1n

* Input staircase of 25 mV steps with 1 ns edges, then a -0.5 dBFS sine
* Every step is small enough for the switch to stay linear, and 30 ns long so that TOP
* returns to VCM through the reset switch before the next one.
vstair stair 0 pwl(0 0 100n 0 101n 0.025 130n 0.025 131n 0.05 160n 0.05 161n 0.075 190n 0.075
+ 191n 0.1 220n 0.1 221n 0.125 250n 0.125 251n 0.15 280n 0.15 281n 0.175 310n 0.175
+ 311n 0.2 340n 0.2 341n 0.225 370n 0.225 371n 0.25 400n 0.25 401n 0.275 430n 0.275
+ 431n 0.3 460n 0.3 461n 0.325 490n 0.325 491n 0.35 520n 0.35 521n 0.375 550n 0.375
+ 551n 0.4 580n 0.4 581n 0.425 610n 0.425 611n 0.45 640n 0.45 641n 0.475 670n 0.475
+ 671n 0.5 700n 0.5 701n 0.525 730n 0.525 731n 0.55 760n 0.55 761n 0.575 790n 0.575
+ 791n 0.6 820n 0.6 821n 0.625 850n 0.625 851n 0.65 880n 0.65 881n 0.675 910n 0.675
+ 911n 0.7 940n 0.7 941n 0.725 970n 0.725 971n 0.75 1000n 0.75 1001n 0.775 1030n 0.775
+ 1031n 0.8 1060n 0.8 1061n 0.825 1090n 0.825 1091n 0.85 1120n 0.85 1121n 0.875 1150n 0.875
+ 1151n 0.9 1180n 0.9 1181n 0.925 1210n 0.925 1211n 0.95 1240n 0.95 1241n 0.975 1270n 0.975
+ 1271n 1.0 1300n 1.0 1301n 1.025 1330n 1.025 1331n 1.05 1360n 1.05 1361n 1.075 1390n 1.075
+ 1391n 1.1 1420n 1.1 1421n 1.125 1450n 1.125 1451n 1.15 1480n 1.15 1481n 1.175 1510n 1.175
+ 1511n 1.2 1540n 1.2 1560n 0.6)
vsine source stair sin(0 0.5664 490234.375 1.6u)
rsource source vin 200

* Track phase, latch idle, calibration code 16 in fine mode
vsample sample 0 pwl(0 0 1n 0 1.1n {vdd})
vreset reset 0 pwl(0 0 1n 0 1.1n {vdd})
vlatch latch 0 0
vcal4 cal4 0 pwl(0 0 1n 0 1.1n {vdd})
vlow low 0 0
vfine fine_src 0 {vdd}
rfine fine_src fine 100

* The core as sar_adc joins it. The DAC and comparator are placed here, so that the MSB
* plate is probed one level down, where signoff keeps the name with drawn cells present.
xcdac vin vref vcm top sample reset low low low low low low low low low low low
+ cal4 low low low low fine vdd vss cdac
xcomparator top vcm vcm vref reset latch comp vdd vss comparator

* Tighten reltol with a 1 ns step ceiling, so the solver's own error stays far below
* the distortion being measured (reltol 1e-5 moved thd_dbc by under 0.1 dB at tt).
.options reltol=1e-4
.save v(stair) v(source) v(vin) v(xcdac.b9)

.control
tran 0.2n 10u 0 1n
wrdata sampling.txt v(stair) v(source) v(vin) v(xcdac.b9)
.endc

.end
