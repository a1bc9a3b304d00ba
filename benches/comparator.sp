* comparator resolve time at 0.5 LSB after a full-scale or 256 LSB opposite decision

.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/comparator.spice

.param lsb={vref/1024}
.param hi={vdd}

* Supply and references
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref_l 2
lref vref_l vref 1n
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm_l 2
lcm vcm_l vcm 1n

* Input: VREF/2 + 0.5 LSB in the first and third frames, VREF/2 - 0.5 LSB in the second and fourth
.param shift=0
.param half={lsb/2}
vinsrc vin_src 0 pwl(0 {vref/2+shift+half} 500n {vref/2+shift+half} 501n {vref/2+shift-half}
+ 1000n {vref/2+shift-half} 1001n {vref/2+shift+half} 1500n {vref/2+shift+half} 1501n {vref/2+shift-half})
rin vin_src vin 200

* Control lines with 100 ps edges, each behind 100 ohm like a bridge output
* Each frame starts in cycle 15 and holds RESET high for four cycles, as the controller does.
* RESET falls at the edge that starts cycle 3 (250 ns into the frame), the sampling instant, and
* SAMPLE falls with the first trial at the next edge. The first trial is decided in the second
* half of cycle 5, the second trial is applied at the edge of cycle 6 and decided in its second
* half, 468.75 ns into the frame.
vsample sample_src 0 pwl(0 {hi} 312.5n {hi} 312.6n 0 500n 0 500.1n {hi} 812.5n {hi} 812.6n 0
+ 1000n 0 1000.1n {hi} 1312.5n {hi} 1312.6n 0 1500n 0 1500.1n {hi} 1812.5n {hi} 1812.6n 0)
rsample sample_src sample 100
vreset reset_src 0 pwl(0 {hi} 250n {hi} 250.1n 0 500n 0 500.1n {hi} 750n {hi} 750.1n 0
+ 1000n 0 1000.1n {hi} 1250n {hi} 1250.1n 0 1500n 0 1500.1n {hi} 1750n {hi} 1750.1n 0)
rreset reset_src reset 100
vlatch latch_src 0 pwl(0 0 406.25n 0 406.35n {hi} 437.5n {hi} 437.6n 0
+ 468.75n 0 468.85n {hi} 500n {hi} 500.1n 0
+ 906.25n 0 906.35n {hi} 937.5n {hi} 937.6n 0
+ 968.75n 0 968.85n {hi} 1000n {hi} 1000.1n 0
+ 1406.25n 0 1406.35n {hi} 1437.5n {hi} 1437.6n 0
+ 1468.75n 0 1468.85n {hi} 1500n {hi} 1500.1n 0
+ 1906.25n 0 1906.35n {hi} 1937.5n {hi} 1937.6n 0
+ 1968.75n 0 1968.85n {hi} 2000n {hi})
rlatch latch_src latch 100

* Trial codes of the four frames, first trial then mid-scale: 1023 then 512, 0 then 512,
* 768 then 512, and 256 then 512
vd9 d9_src 0 pwl(0 0 312.5n 0 312.6n {hi} 500n {hi} 500.1n 0 937.5n 0 937.6n {hi}
+ 1000n {hi} 1000.1n 0 1312.5n 0 1312.6n {hi} 1500n {hi} 1500.1n 0 1937.5n 0 1937.6n {hi})
rd9 d9_src d9 100
vd8 d8_src 0 pwl(0 0 312.5n 0 312.6n {hi} 437.5n {hi} 437.6n 0
+ 1312.5n 0 1312.6n {hi} 1437.5n {hi} 1437.6n 0 1812.5n 0 1812.6n {hi} 1937.5n {hi} 1937.6n 0)
rd8 d8_src d8 100
vlow low_src 0 pwl(0 0 312.5n 0 312.6n {hi} 437.5n {hi} 437.6n 0)
rlow7 low_src d7 100
rlow6 low_src d6 100
rlow5 low_src d5 100
rlow4 low_src d4 100
rlow3 low_src d3 100
rlow2 low_src d2 100
rlow1 low_src d1 100
rlow0 low_src d0 100

* Dummy plate low, calibration code 16 in fine mode
vdummy dd 0 0
vcal_high cal4 0 {hi}
vcal_low cal_low 0 0
vfine fine_src 0 {hi}
rfine fine_src fine 100

xdut vin vref vcm sample reset d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dd
+ cal4 cal_low cal_low cal_low cal_low fine latch comp vdd 0 sar_adc

* Gear integration avoids a timestep-too-small stop at the LATCH edges.
.option method=gear

.control
save latch comp vdd vref vin xdut.top vcm

* Charge injection from the reset switch moves TOP by up to about an LSB, which is converter
* offset and not comparator resolution. Measure it and the attenuation in a first pass,
* then centre VIN on the threshold that the array presents.
tran 0.1n 440n
let top_reset = 0
let top_full = 0
let vref_full = 0
let vin_sampled = 0
let vcm_level = 0
meas tran top_reset find v(xdut.top) at=310n
meas tran vcm_level find v(vcm) at=310n
meas tran top_full find v(xdut.top) at=436n
meas tran vref_full find v(vref) at=436n
meas tran vin_sampled find v(vin) at=240n
let attenuation = (top_full - top_reset) / (vref_full * 1023 / 1024 - vin_sampled)
let shift_in = (top_reset - vcm_level) / attenuation
echo "TOP shift at reset: $&top_reset V against VCM $&vcm_level V, attenuation $&attenuation"
echo "input shift applied: $&shift_in V"
alterparam shift = $&shift_in
reset
tran 0.1n 2000n

let threshold = v(vdd)[0] / 2

* Start every figure as failed, so a measure that does not run leaves a failing value.
let resolve_ns = 1000
let latch_a = -1
let comp_a = -1
let before_a = -1
let after_a = -1
let latch_b = -1
let comp_b = -1
let before_b = -1
let after_b = -1
let latch_c = -1
let comp_c = -1
let before_c = -1
let after_c = -1
let latch_d = -1
let comp_d = -1
let before_d = -1
let after_d = -1

* Measure the frames with TOP below VCM after a high decision, full scale then 256 LSB
meas tran latch_a when v(latch)=$&threshold rise=1 td=460n
meas tran comp_a when v(comp)=$&threshold fall=1 td=460n
meas tran before_a find v(comp) at=468n
meas tran after_a find v(comp) at=499n
meas tran latch_c when v(latch)=$&threshold rise=1 td=1460n
meas tran comp_c when v(comp)=$&threshold fall=1 td=1460n
meas tran before_c find v(comp) at=1468n
meas tran after_c find v(comp) at=1499n

* Measure the frames with TOP above VCM after a low decision
meas tran latch_b when v(latch)=$&threshold rise=1 td=960n
meas tran comp_b when v(comp)=$&threshold rise=1 td=960n
meas tran before_b find v(comp) at=968n
meas tran after_b find v(comp) at=999n
meas tran latch_d when v(latch)=$&threshold rise=1 td=1960n
meas tran comp_d when v(comp)=$&threshold rise=1 td=1960n
meas tran before_d find v(comp) at=1968n
meas tran after_d find v(comp) at=1999n

* Keep the worst frame, and only when every decision was right
let good_a = (latch_a gt 0) and (comp_a gt latch_a) and (before_a gt threshold) and (after_a lt threshold) and (after_a gt -0.5)
let good_b = (latch_b gt 0) and (comp_b gt latch_b) and (before_b lt threshold) and (before_b gt -0.5) and (after_b gt threshold)
let good_c = (latch_c gt 0) and (comp_c gt latch_c) and (before_c gt threshold) and (after_c lt threshold) and (after_c gt -0.5)
let good_d = (latch_d gt 0) and (comp_d gt latch_d) and (before_d lt threshold) and (before_d gt -0.5) and (after_d gt threshold)
let resolve_a = (comp_a - latch_a) * 1e9
let resolve_b = (comp_b - latch_b) * 1e9
let resolve_c = (comp_c - latch_c) * 1e9
let resolve_d = (comp_d - latch_d) * 1e9
echo "below VCM after full scale: good $&good_a, $&resolve_a ns"
echo "above VCM after code 0: good $&good_b, $&resolve_b ns"
echo "below VCM after code 768: good $&good_c, $&resolve_c ns"
echo "above VCM after code 256: good $&good_d, $&resolve_d ns"
if good_a and good_b and good_c and good_d
  let resolve_ns = resolve_a
  if resolve_b gt resolve_ns
    let resolve_ns = resolve_b
  end
  if resolve_c gt resolve_ns
    let resolve_ns = resolve_c
  end
  if resolve_d gt resolve_ns
    let resolve_ns = resolve_d
  end
else
  echo "wrong or missing decision"
end
print resolve_ns
.endc

.end
