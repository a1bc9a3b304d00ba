* comparator input offset by binary search, with the offset stored

.include $ROOT/spice/comparator.spice

.param drive=0

* Supply, reference and common mode
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref_l 2
lref vref_l vref 1n
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm_l 2
lcm vcm_l vcm 1n

* TOP as the array presents it: one kit MIM of the total array capacitance (about 5.6 pF)
* driven from its bottom plate, the array's estimated wire load, and the converter's own
* TOP reset switch, so that the storage switches open ahead of it as they do there
vdrive drive_src 0 pwl(0 0 62.5n 0 62.6n {drive})
rdrive drive_src bottom 100
xarray top bottom sky130_fd_pr__cap_mim_m3_1 W=52 L=52 MF=1 m=1
ctopwire top 0 200f
vreset reset_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rreset reset_src reset 100
xreset top reset vcm vdd 0 reset_switch_top

* Two decisions after the offset is stored, the second one on the searched input
vlatch latch_src 0 pulse(0 {vdd} 31.25n 100p 100p 31.15n 62.5n)
rlatch latch_src latch 100

xdut top vcm vcm vref reset latch comp vdd 0 comparator

.option method=gear

.control
save comp top vcm vdd xdut.latp xdut.latn

* Search the bottom-plate step that puts TOP on the threshold, 40 mV wide in 12 halvings, so
* that a comparator with little gain ahead of its latch still gives a figure.
* Each run starts from the operating point with RESET high, so the offset is stored in full.
* The mismatch draw stays the same across alterparam and reset.
let low = -20m
let high = 20m
let step = 0
let failed = 0
while step lt 12
  let middle = (low + high) / 2
  alterparam drive = $&middle
  reset
  tran 50p 125n
  let decision = -1
  meas tran decision find v(comp) at=124n
  let threshold = v(vdd)[0] / 2
  if decision lt -0.5
    let failed = 1
  end
  if decision gt threshold
    let high = middle
  else
    let low = middle
  end
  echo "step $&step: drive $&middle V, comp $&decision V"
  let step = step + 1
end

* Read TOP against VCM just before the last decision, and the latch's own input offset: the
* differential voltage on the latch inputs that the search leaves there
let top_level = 1
let vcm_level = 0
let latch_level = 1
let latch_input = v(xdut.latp) - v(xdut.latn)
meas tran top_level find v(top) at=93n
meas tran vcm_level find v(vcm) at=93n
meas tran latch_level find latch_input at=93n
let top_offset_mv = 1000
let latch_offset_mv = 1000
if (failed eq 0) and (low gt -19.9m) and (high lt 19.9m)
  let top_offset_mv = (top_level - vcm_level) * 1e3
  let latch_offset_mv = latch_level * 1e3
else
  echo "search failed or ran into the range limit"
end
print top_offset_mv
print latch_offset_mv
.endc

.end
