* TOP reset switch, drawn: charge it leaves on TOP when RESET falls

.include $ROOT/build/netlist/bias_amp.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/preamp.spice
.include $ROOT/build/netlist/coupling_caps.spice
.include $ROOT/build/netlist/latch.spice

* Supply, reference and common mode
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref_l 2
lref vref_l vref 1n
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm_l 2
lcm vcm_l vcm 1n

* RESET from the controller, 0.1 ns edges as its bridge gives them. It falls 125 ns
* after the plates step, the shortest reset of a calibration measurement.
vreset reset 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)

* Bottom plates of the array: up by VREF during the reset, then a small step after it,
* which stays linear, for the attenuation
vplates plates_src 0 pwl(0 0 175n 0 176n {vref} 400n {vref} 401n {vref * 15 / 16})
rplates plates_src plates 10

* Drawn switch on TOP with the array's 1036 units of TOP, its wiring and the route to
* the comparator, whose preamp input is the rest of TOP's load
xdut top reset vcm vdd 0 reset_switch_top
xarray top plates sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1036 m=1036
carray_wire top 0 212f
ctop_wire top 0 26f

* Comparator around the preamp, storing its offset while RESET is high
xbias_amp sense vref bias vdd 0 bias_amp
xbias bias sense nbias vdd 0 bias
xpreamp top vcm outp outn bias nbias vdd 0 preamp
xcoupling outp outn latp latn coupling_caps
xlatch latp latn reset vcm latch comp vdd 0 latch
vlatch latch 0 0
cwire_outp outp 0 10f
cwire_outn outn 0 10f
cplate_outp outp 0 5f
cplate_outn outn 0 5f
cwire_latp latp 0 4f
cwire_latn latn 0 4f
cwire_bias bias 0 5f
cwire_nbias nbias 0 5f
cwire_sense sense 0 3f

.option method=gear

.control
save top vcm plates reset
tran 0.1n 450n

* Start as failed so a missing value cannot pass
let settle_mv = -1
let injection_mv = -1
let attenuation = -1
let injection_in_mv = -1

let held = -1
let released = -1
let common = -1
let top_high = -1
let top_low = -1
let plates_high = -1
let plates_low = -1
meas tran held find v(top) at=299.9n
meas tran common find v(vcm) at=299.9n
meas tran released find v(top) at=390n
meas tran top_high find v(top) at=399n
meas tran plates_high find v(plates) at=399n
meas tran top_low find v(top) at=445n
meas tran plates_low find v(plates) at=445n

* TOP against VCM at the end of the reset, the step RESET leaves, and that step referred to
* the converter input through the attenuation that the plate step shows
if (held gt 0) and (released gt 0) and (plates_high - plates_low gt 0.05)
  let settle_mv = abs(held - common) * 1000
  let injection_mv = (released - held) * 1000
  let attenuation = (top_high - top_low) / (plates_high - plates_low)
  if (attenuation gt 0.5) and (attenuation lt 1)
    let injection_in_mv = abs(injection_mv) / attenuation
  end
end
echo "settle_mv = $&settle_mv"
echo "injection_mv = $&injection_mv"
echo "attenuation = $&attenuation"
echo "injection_in_mv = $&injection_in_mv"
.endc

.end
