* input kick on VIN during one conversion at each end of the range

.include $ROOT/spice/cdac.spice
.include $ROOT/spice/comparator.spice

.param hi={vdd}
.param period=62.5n
.param half=31.25n
.param edge=0.1n

* Frame A converts code 51 and frame B code 972. RESET falls a cycle before SAMPLE, SAMPLE
* falls with the first trial code a cycle before the first LATCH cycle, and each later trial
* takes one cycle, as the controller drives them.
.param ra=187.5n
.param sa=250n
.param ta=312.5n
.param ea=937.5n
.param rb=1125n
.param sb=1187.5n
.param tb=1250n
.param eb=1875n

* Supply and references
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref_l 2
lref vref_l vref 1n
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm_l 2
lcm vcm_l vcm 1n

* Input behind 200 ohm, moved 4 ns into frame A's trial for bit 4 as the converter bench moves it
.param low={51.5*vref/1024}
.param high={972.5*vref/1024}
vinsrc vin_src 0 pwl(0 {low} {ta+5*period+4n} {low} {ta+5*period+5n} {high})
rin vin_src vin 200

* Sampling controls with 100 ps edges, each behind 100 ohm like a bridge output
vsample sample_src 0 pwl(0 {hi} {sa} {hi} {sa+edge} 0 {ea} 0 {ea+edge} {hi}
+ {sb} {hi} {sb+edge} 0 {eb} 0 {eb+edge} {hi})
rsample sample_src sample 100
vreset reset_src 0 pwl(0 {hi} {ra} {hi} {ra+edge} 0 {ea} 0 {ea+edge} {hi}
+ {rb} {hi} {rb+edge} 0 {eb} 0 {eb+edge} {hi})
rreset reset_src reset 100

* LATCH high in the second half of every trial cycle
vlatch latch_src 0 pulse(0 {hi} {ta+half} {edge} {edge} {half-edge} {period})
rlatch latch_src latch 100

* Trial codes of an ideal search. Code 51 keeps bits 5, 4, 1 and 0; code 972 keeps bits
* 9, 8, 7, 6, 3 and 2. Each bit rises at its own trial and falls at the next one if it is
* dropped, or at the end of the frame.
vd9 d9_src 0 pwl(0 0 {sa} 0 {sa+edge} {hi} {ta+period} {hi} {ta+period+edge} 0
+ {sb} 0 {sb+edge} {hi} {eb} {hi} {eb+edge} 0)
vd8 d8_src 0 pwl(0 0 {ta+period} 0 {ta+period+edge} {hi} {ta+2*period} {hi} {ta+2*period+edge} 0
+ {tb+period} 0 {tb+period+edge} {hi} {eb} {hi} {eb+edge} 0)
vd7 d7_src 0 pwl(0 0 {ta+2*period} 0 {ta+2*period+edge} {hi} {ta+3*period} {hi} {ta+3*period+edge} 0
+ {tb+2*period} 0 {tb+2*period+edge} {hi} {eb} {hi} {eb+edge} 0)
vd6 d6_src 0 pwl(0 0 {ta+3*period} 0 {ta+3*period+edge} {hi} {ta+4*period} {hi} {ta+4*period+edge} 0
+ {tb+3*period} 0 {tb+3*period+edge} {hi} {eb} {hi} {eb+edge} 0)
vd5 d5_src 0 pwl(0 0 {ta+4*period} 0 {ta+4*period+edge} {hi} {ea} {hi} {ea+edge} 0
+ {tb+4*period} 0 {tb+4*period+edge} {hi} {tb+5*period} {hi} {tb+5*period+edge} 0)
vd4 d4_src 0 pwl(0 0 {ta+5*period} 0 {ta+5*period+edge} {hi} {ea} {hi} {ea+edge} 0
+ {tb+5*period} 0 {tb+5*period+edge} {hi} {tb+6*period} {hi} {tb+6*period+edge} 0)
vd3 d3_src 0 pwl(0 0 {ta+6*period} 0 {ta+6*period+edge} {hi} {ta+7*period} {hi} {ta+7*period+edge} 0
+ {tb+6*period} 0 {tb+6*period+edge} {hi} {eb} {hi} {eb+edge} 0)
vd2 d2_src 0 pwl(0 0 {ta+7*period} 0 {ta+7*period+edge} {hi} {ta+8*period} {hi} {ta+8*period+edge} 0
+ {tb+7*period} 0 {tb+7*period+edge} {hi} {eb} {hi} {eb+edge} 0)
vd1 d1_src 0 pwl(0 0 {ta+8*period} 0 {ta+8*period+edge} {hi} {ea} {hi} {ea+edge} 0
+ {tb+8*period} 0 {tb+8*period+edge} {hi} {tb+9*period} {hi} {tb+9*period+edge} 0)
vd0 d0_src 0 pwl(0 0 {ta+9*period} 0 {ta+9*period+edge} {hi} {ea} {hi} {ea+edge} 0
+ {tb+9*period} 0 {tb+9*period+edge} {hi} {eb} {hi} {eb+edge} 0)
rd9 d9_src d9 100
rd8 d8_src d8 100
rd7 d7_src d7 100
rd6 d6_src d6 100
rd5 d5_src d5 100
rd4 d4_src d4 100
rd3 d3_src d3 100
rd2 d2_src d2 100
rd1 d1_src d1 100
rd0 d0_src d0 100

* Dummy plate low, calibration code 16 in fine mode
vdummy dd_src 0 0
rdummy dd_src dd 100
vcal_high cal_high_src 0 {hi}
rcal_high cal_high_src cal4 100
vcal_low cal_low_src 0 0
rcal_low cal_low_src cal_low 100
vfine fine_src 0 {hi}
rfine fine_src fine 100

* The core as sar_adc joins it. The DAC and comparator are placed here, so that X is
* probed one level down, where signoff keeps the name with drawn cells present.
xcdac vin vref vcm top sample reset d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dd
+ cal4 cal_low cal_low cal_low cal_low fine vdd 0 cdac
xcomparator top vcm vcm vref reset latch comp vdd 0 comparator

* Gear integration avoids a timestep-too-small stop at the LATCH edges.
.option method=gear

.control
save vin reset sample top xcdac.x
tran 0.1n 1900n

* Start every figure as failed, so a measure that does not run leaves a failing value.
let vin_min_v = -10
let vin_max_v = 10
let low_min = 10
let low_max = -10
let high_min = 10
let high_max = -10
let top_low_a = -10
let top_high_a = 10
let top_low_b = -10
let top_high_b = 10
let x_low_a = -10
let x_high_a = 10
let x_low_b = -10
let x_high_b = 10

* Extremes from each sampling instant to the end of its conversion
meas tran low_min min v(vin) from=187.5n to=937.5n
meas tran low_max max v(vin) from=187.5n to=937.5n
meas tran high_min min v(vin) from=1125n to=1875n
meas tran high_max max v(vin) from=1125n to=1875n
echo "code 51: VIN from $&low_min to $&low_max V"
echo "code 972: VIN from $&high_min to $&high_max V"
let vin_min_v = low_min
if high_min lt low_min
  let vin_min_v = high_min
end
let vin_max_v = high_max
if low_max gt high_max
  let vin_max_v = low_max
end
print vin_min_v vin_max_v

* TOP and X over the same windows
meas tran top_low_a min v(top) from=187.5n to=937.5n
meas tran top_high_a max v(top) from=187.5n to=937.5n
meas tran top_low_b min v(top) from=1125n to=1875n
meas tran top_high_b max v(top) from=1125n to=1875n
meas tran x_low_a min v(xcdac.x) from=187.5n to=937.5n
meas tran x_high_a max v(xcdac.x) from=187.5n to=937.5n
meas tran x_low_b min v(xcdac.x) from=1125n to=1875n
meas tran x_high_b max v(xcdac.x) from=1125n to=1875n
let top_min_v = top_low_a
if top_low_b lt top_low_a
  let top_min_v = top_low_b
end
let top_max_v = top_high_a
if top_high_b gt top_high_a
  let top_max_v = top_high_b
end
let x_min_v = x_low_a
if x_low_b lt x_low_a
  let x_min_v = x_low_b
end
let x_max_v = x_high_a
if x_high_b gt x_high_a
  let x_max_v = x_high_b
end
print top_min_v top_max_v x_min_v x_max_v
.endc

.end
