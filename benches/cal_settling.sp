* calibration plate settling in both modes

.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/comparator.spice

.param hi={vdd}
.param period=62.5n
.param edge=0.1n

* Frame A runs in coarse mode and frame B in fine mode. Each resets TOP and X with the
* calibration code at 16 and D5 high, opens RESET, and then applies the codes 15, 16, 0, 31
* and 0 for four cycles each, so that the last cycle of each code gives its settled TOP.
* D5 then falls and D6 rises, which sets TOP 32 LSB below and 32 LSB above VCM and gives
* TOP's move per LSB near VCM, where the preamp gate loads TOP as in a search.
.param fb=2062.5n
.param rise=250n
.param c1=312.5n
.param c2=562.5n
.param c3=812.5n
.param c4=1062.5n
.param c5=1312.5n
.param c6=1562.5n
.param c7=1812.5n
.param c8=2062.5n

* After frame B the code goes to 31 with RESET still low, and FINE falls and rises again, so
* that every plate moves from VCM to VREF and back with no other load on either reference.
.param fall_fine=4375n
.param rise_fine=4625n
.param stop=4875n

* Supply and references
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref_l 2
lref vref_l vref 1n
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm_l 2
lcm vcm_l vcm 1n

* Input at mid-scale behind 200 ohm, input switches open as in a calibration
vinsrc vin_src 0 {vref/2}
rin vin_src vin 200
vsample sample_src 0 0
rsample sample_src sample 100

* Control lines with 100 ps edges, each behind 100 ohm like a bridge output
vreset reset_src 0 pwl(0 {hi} {rise} {hi} {rise+edge} 0 {c8} 0 {c8+edge} {hi}
+ {fb+rise} {hi} {fb+rise+edge} 0)
rreset reset_src reset 100
vfine fine_src 0 pwl(0 0 {fb+period} 0 {fb+period+edge} {hi} {fall_fine} {hi} {fall_fine+edge} 0
+ {rise_fine} 0 {rise_fine+edge} {hi})
rfine fine_src fine 100
vd6 d6_src 0 pwl(0 0 {c7} 0 {c7+edge} {hi} {c8} {hi} {c8+edge} 0
+ {fb+c7} 0 {fb+c7+edge} {hi} {fb+c8} {hi} {fb+c8+edge} 0)
rd6 d6_src d6 100
vd5 d5_src 0 pwl(0 {hi} {c6} {hi} {c6+edge} 0 {c8} 0 {c8+edge} {hi}
+ {fb+c6} {hi} {fb+c6+edge} 0)
rd5 d5_src d5 100
vlow low_src 0 0
rdummy low_src dd 100
rd9 low_src d9 100
rd8 low_src d8 100
rd7 low_src d7 100
rd4 low_src d4 100
rd3 low_src d3 100
rd2 low_src d2 100
rd1 low_src d1 100
rd0 low_src d0 100

* Calibration codes 16, 15, 16, 0, 31 and 0 in each frame, 16 for the reset of frame B, then 31
vcal4 cal4_src 0 pwl(0 {hi} {c1} {hi} {c1+edge} 0 {c2} 0 {c2+edge} {hi}
+ {c3} {hi} {c3+edge} 0 {c4} 0 {c4+edge} {hi} {c5} {hi} {c5+edge} 0 {c8} 0 {c8+edge} {hi}
+ {fb+c1} {hi} {fb+c1+edge} 0 {fb+c2} 0 {fb+c2+edge} {hi}
+ {fb+c3} {hi} {fb+c3+edge} 0 {fb+c4} 0 {fb+c4+edge} {hi} {fb+c5} {hi} {fb+c5+edge} 0
+ {fb+c8} 0 {fb+c8+edge} {hi})
rcal4 cal4_src cal4 100
vcal_low cal_low_src 0 pwl(0 0 {c1} 0 {c1+edge} {hi} {c2} {hi} {c2+edge} 0
+ {c4} 0 {c4+edge} {hi} {c5} {hi} {c5+edge} 0
+ {fb+c1} 0 {fb+c1+edge} {hi} {fb+c2} {hi} {fb+c2+edge} 0
+ {fb+c4} 0 {fb+c4+edge} {hi} {fb+c5} {hi} {fb+c5+edge} 0
+ {fb+c8} 0 {fb+c8+edge} {hi})
rcal3 cal_low_src cal3 100
rcal2 cal_low_src cal2 100
rcal1 cal_low_src cal1 100
rcal0 cal_low_src cal0 100

* LATCH stays low, so that no latch kickback reaches TOP
vlatch latch_src 0 0
rlatch latch_src latch 100

xdut vin vref vcm sample reset d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dd
+ cal4 cal3 cal2 cal1 cal0 fine latch comp vdd 0 sar_adc

.option method=gear
.csparam stop={stop}

.control
save xdut.top vrefsrc#branch vcmsrc#branch
tran 0.1n $&stop 0 1n

* Start every figure as failed, so a measure that does not run leaves a failing value.
let coarse_error_steps = 1000
let fine_error_steps = 1000
let coarse_step_lsb = 1000
let fine_step_lsb = 1000
let failed = 0

* Read TOP 25 ns after each change and at the end of each code, coarse mode
* The read times follow the frame parameters above.
let coarse_early0 = -1000
meas tran coarse_early0 find v(xdut.top) at=337.5n
let coarse_end0 = -1000
meas tran coarse_end0 find v(xdut.top) at=561.5n
let coarse_early1 = -1000
meas tran coarse_early1 find v(xdut.top) at=587.5n
let coarse_end1 = -1000
meas tran coarse_end1 find v(xdut.top) at=811.5n
let coarse_early2 = -1000
meas tran coarse_early2 find v(xdut.top) at=837.5n
let coarse_end2 = -1000
meas tran coarse_end2 find v(xdut.top) at=1061.5n
let coarse_early3 = -1000
meas tran coarse_early3 find v(xdut.top) at=1087.5n
let coarse_end3 = -1000
meas tran coarse_end3 find v(xdut.top) at=1311.5n
let coarse_early4 = -1000
meas tran coarse_early4 find v(xdut.top) at=1337.5n
let coarse_end4 = -1000
meas tran coarse_end4 find v(xdut.top) at=1561.5n
let coarse_below = -1000
meas tran coarse_below find v(xdut.top) at=1811.5n
let coarse_above = -1000
meas tran coarse_above find v(xdut.top) at=2061.5n

* Work out the step from codes 0 and 31, TOP's LSB from D6, and the errors in steps
let failed = failed + (coarse_early0 lt -100)
let failed = failed + (coarse_end0 lt -100)
let failed = failed + (coarse_early1 lt -100)
let failed = failed + (coarse_end1 lt -100)
let failed = failed + (coarse_early2 lt -100)
let failed = failed + (coarse_end2 lt -100)
let failed = failed + (coarse_early3 lt -100)
let failed = failed + (coarse_end3 lt -100)
let failed = failed + (coarse_early4 lt -100)
let failed = failed + (coarse_end4 lt -100)
let failed = failed + (coarse_below lt -100)
let failed = failed + (coarse_above lt -100)
let coarse_step_top = (coarse_end3 - coarse_end2) / 31
let coarse_lsb_top = (coarse_above - coarse_below) / 64
let coarse_step = coarse_step_top / coarse_lsb_top
let coarse_middle = (coarse_end1 - coarse_end0) / coarse_step_top
let coarse_worst = 0
let error = abs(coarse_early0 - coarse_end0) / coarse_step_top
echo "coarse, code 16 to 15: $&error steps at 25 ns"
if error gt coarse_worst
  let coarse_worst = error
end
let error = abs(coarse_early1 - coarse_end1) / coarse_step_top
echo "coarse, code 15 to 16: $&error steps at 25 ns"
if error gt coarse_worst
  let coarse_worst = error
end
let error = abs(coarse_early2 - coarse_end2) / coarse_step_top
echo "coarse, code 16 to 0: $&error steps at 25 ns"
if error gt coarse_worst
  let coarse_worst = error
end
let error = abs(coarse_early3 - coarse_end3) / coarse_step_top
echo "coarse, code 0 to 31: $&error steps at 25 ns"
if error gt coarse_worst
  let coarse_worst = error
end
let error = abs(coarse_early4 - coarse_end4) / coarse_step_top
echo "coarse, code 31 to 0: $&error steps at 25 ns"
if error gt coarse_worst
  let coarse_worst = error
end
echo "coarse: step $&coarse_step_top V and LSB $&coarse_lsb_top V at TOP, code 15 to 16 moves $&coarse_middle steps"

* Read TOP 25 ns after each change and at the end of each code, fine mode
let fine_early0 = -1000
meas tran fine_early0 find v(xdut.top) at=2400n
let fine_end0 = -1000
meas tran fine_end0 find v(xdut.top) at=2624n
let fine_early1 = -1000
meas tran fine_early1 find v(xdut.top) at=2650n
let fine_end1 = -1000
meas tran fine_end1 find v(xdut.top) at=2874n
let fine_early2 = -1000
meas tran fine_early2 find v(xdut.top) at=2900n
let fine_end2 = -1000
meas tran fine_end2 find v(xdut.top) at=3124n
let fine_early3 = -1000
meas tran fine_early3 find v(xdut.top) at=3150n
let fine_end3 = -1000
meas tran fine_end3 find v(xdut.top) at=3374n
let fine_early4 = -1000
meas tran fine_early4 find v(xdut.top) at=3400n
let fine_end4 = -1000
meas tran fine_end4 find v(xdut.top) at=3624n
let fine_below = -1000
meas tran fine_below find v(xdut.top) at=3874n
let fine_above = -1000
meas tran fine_above find v(xdut.top) at=4124n

* Work out the step from codes 0 and 31, TOP's LSB from D6, and the errors in steps
let failed = failed + (fine_early0 lt -100)
let failed = failed + (fine_end0 lt -100)
let failed = failed + (fine_early1 lt -100)
let failed = failed + (fine_end1 lt -100)
let failed = failed + (fine_early2 lt -100)
let failed = failed + (fine_end2 lt -100)
let failed = failed + (fine_early3 lt -100)
let failed = failed + (fine_end3 lt -100)
let failed = failed + (fine_early4 lt -100)
let failed = failed + (fine_end4 lt -100)
let failed = failed + (fine_below lt -100)
let failed = failed + (fine_above lt -100)
let fine_step_top = (fine_end3 - fine_end2) / 31
let fine_lsb_top = (fine_above - fine_below) / 64
let fine_step = fine_step_top / fine_lsb_top
let fine_middle = (fine_end1 - fine_end0) / fine_step_top
let fine_worst = 0
let error = abs(fine_early0 - fine_end0) / fine_step_top
echo "fine, code 16 to 15: $&error steps at 25 ns"
if error gt fine_worst
  let fine_worst = error
end
let error = abs(fine_early1 - fine_end1) / fine_step_top
echo "fine, code 15 to 16: $&error steps at 25 ns"
if error gt fine_worst
  let fine_worst = error
end
let error = abs(fine_early2 - fine_end2) / fine_step_top
echo "fine, code 16 to 0: $&error steps at 25 ns"
if error gt fine_worst
  let fine_worst = error
end
let error = abs(fine_early3 - fine_end3) / fine_step_top
echo "fine, code 0 to 31: $&error steps at 25 ns"
if error gt fine_worst
  let fine_worst = error
end
let error = abs(fine_early4 - fine_end4) / fine_step_top
echo "fine, code 31 to 0: $&error steps at 25 ns"
if error gt fine_worst
  let fine_worst = error
end
echo "fine: step $&fine_step_top V and LSB $&fine_lsb_top V at TOP, code 15 to 16 moves $&fine_middle steps"

* Integrate the charge from each reference while the plates move
let coarse_rise = 1
let fine_rise = 1
let fine_rise_peak = 1
let swap_up = 1
let swap_down = 1
meas tran coarse_rise integ i(vrefsrc) from=1062.5n to=1162.5n
meas tran fine_rise integ i(vcmsrc) from=3125n to=3225n
meas tran fine_rise_peak min i(vcmsrc) from=3125n to=3225n
meas tran swap_up integ i(vcmsrc) from=4375n to=4475n
meas tran swap_down integ i(vrefsrc) from=4625n to=4725n
let coarse_vref_fc = -coarse_rise * 1e15
let fine_vcm_fc = -fine_rise * 1e15
let fine_vcm_peak_ua = -fine_rise_peak * 1e6
let swap_vcm_fc = -swap_up * 1e15
let swap_vref_fc = -swap_down * 1e15
echo "code 0 to 31 draws $&coarse_vref_fc fC from VREF in coarse mode and $&fine_vcm_fc fC from VCM in fine mode"
echo "plates from VCM to VREF draw $&swap_vcm_fc fC from VCM, and from VREF to VCM $&swap_vref_fc fC from VREF"

* Keep the figures only when every measure ran and both steps are plausible
if (failed eq 0) and (coarse_step gt 0.1) and (coarse_step lt 0.5) and (fine_step gt 0.05) and (fine_step lt 0.5)
  let coarse_error_steps = coarse_worst
  let fine_error_steps = fine_worst
  let coarse_step_lsb = coarse_step
  let fine_step_lsb = fine_step
else
  echo "a measure failed or a step is out of range"
end
print coarse_step_lsb fine_step_lsb coarse_error_steps fine_error_steps
print fine_vcm_fc fine_vcm_peak_ua swap_vcm_fc swap_vref_fc
.endc

.end
