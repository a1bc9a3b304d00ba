* comparator resolve time at 0.5 LSB after a full-scale opposite decision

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

* Input: VREF/2 + 0.5 LSB in the first frame, VREF/2 - 0.5 LSB in the second
.param shift=0
vinsrc vin_src 0 pwl(0 {vref/2+shift+lsb/2} 500n {vref/2+shift+lsb/2} 501n {vref/2+shift-lsb/2})
rin vin_src vin 200

* Control lines with 100 ps edges, each behind 100 ohm like a bridge output
* Each frame starts in cycle 15 and holds RESET high for four cycles, as the controller does.
* RESET falls at the edge that starts cycle 3 (250 ns into the frame), the sampling instant, and
* SAMPLE falls with the first trial at the next edge. The first trial is decided in the second
* half of cycle 5, the second trial is applied at the edge of cycle 6 and decided in its second
* half, 468.75 ns into the frame.
vsample sample_src 0 pwl(0 {hi} 312.5n {hi} 312.6n 0 500n 0 500.1n {hi} 812.5n {hi} 812.6n 0)
rsample sample_src sample 100
vreset reset_src 0 pwl(0 {hi} 250n {hi} 250.1n 0 500n 0 500.1n {hi} 750n {hi} 750.1n 0)
rreset reset_src reset 100
vlatch latch_src 0 pwl(0 0 406.25n 0 406.35n {hi} 437.5n {hi} 437.6n 0
+ 468.75n 0 468.85n {hi} 500n {hi} 500.1n 0
+ 906.25n 0 906.35n {hi} 937.5n {hi} 937.6n 0
+ 968.75n 0 968.85n {hi} 1000n {hi})
rlatch latch_src latch 100

* MSB: high for the full-scale and mid-scale trials of the first frame, mid-scale only in the second
vd9 d9_src 0 pwl(0 0 312.5n 0 312.6n {hi} 500n {hi} 500.1n 0 937.5n 0 937.6n {hi})
rd9 d9_src d9 100

* Lower bits: high only for the full-scale trial of the first frame
vlow low_src 0 pwl(0 0 312.5n 0 312.6n {hi} 437.5n {hi} 437.6n 0)
rlow8 low_src d8 100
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
tran 0.1n 1000n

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

* Measure the first frame, TOP below VCM after a high decision
meas tran latch_a when v(latch)=$&threshold rise=1 td=460n
meas tran comp_a when v(comp)=$&threshold fall=1 td=460n
meas tran before_a find v(comp) at=468n
meas tran after_a find v(comp) at=499n

* Measure the second frame, TOP above VCM after a low decision
meas tran latch_b when v(latch)=$&threshold rise=1 td=960n
meas tran comp_b when v(comp)=$&threshold rise=1 td=960n
meas tran before_b find v(comp) at=968n
meas tran after_b find v(comp) at=999n

* Keep the worst polarity, and only when both decisions were right
let good_a = (latch_a gt 0) and (comp_a gt latch_a) and (before_a gt threshold) and (after_a lt threshold) and (after_a gt -0.5)
let good_b = (latch_b gt 0) and (comp_b gt latch_b) and (before_b lt threshold) and (before_b gt -0.5) and (after_b gt threshold)
if good_a and good_b
  let resolve_a = (comp_a - latch_a) * 1e9
  let resolve_b = (comp_b - latch_b) * 1e9
  let resolve_ns = resolve_a
  if resolve_b gt resolve_a
    let resolve_ns = resolve_b
  end
  echo "polarity above VCM after low decision: $&resolve_b ns"
  echo "polarity below VCM after high decision: $&resolve_a ns"
else
  echo "wrong or missing decision: good_a = $&good_a, good_b = $&good_b"
end
print resolve_ns
.endc

.end
