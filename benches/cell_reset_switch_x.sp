* X reset switch, drawn: charge it leaves on X when RESET falls

.include $ROOT/build/netlist/reset_switch_top.spice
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

* RESET from the controller, 0.1 ns edges as its bridge gives them. The drawn switch opens
* 125 ns after the plates step, the shortest reset of a calibration measurement. TOP's
* switch opens 100 ns later, so X's own step is seen with TOP still held.
vresetx reset_x 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vresettop reset_top 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)

* Calibration plates: up by VREF during the reset, then two small steps that stay linear,
* one with TOP held and one with TOP free. The array's plates step last, for the attenuation.
vcalplates calplates_src 0 pwl(0 0 175n 0 176n {vref} 345n {vref} 346n {vref * 15 / 16}
+ 450n {vref * 15 / 16} 451n {vref})
rcalplates calplates_src calplates 10
vplates plates_src 0 pwl(0 0 175n 0 176n {vref} 500n {vref} 501n {vref * 15 / 16})
rplates plates_src plates 10

* Drawn switch on X with the calibration DAC's 31 units, its wiring and the 12 unit bridge
xdut x reset_x vcm vdd 0 reset_switch_x
xcaldac x calplates sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=31 m=31
cx_wire x 0 19.3f
xbridge top x sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=12 m=12

* TOP with its own switch, the array's other 1024 units, its wiring and the comparator
xresettop top reset_top vcm vdd 0 reset_switch_top
xarray top plates sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1024 m=1024
carray_wire top 0 212f
ctop_wire top 0 26f
xbias_amp sense vref bias vdd 0 bias_amp
xbias bias sense nbias vdd 0 bias
xpreamp top vcm outp outn bias nbias vdd 0 preamp
xcoupling outp outn latp latn coupling_caps
xlatch latp latn reset_top vcm latch comp vdd 0 latch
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
save x top vcm plates calplates
tran 0.1n 550n

* Start as failed so a missing value cannot pass
let settle_mv = -1
let injection_mv = -1
let attenuation = -1
let injection_in_mv = -1

let held = -1
let released = -1
let common = -1
let x_high = -1
let x_low = -1
let top_low = -1
let top_high = -1
let top_final = -1
let cal_high = -1
let cal_low = -1
let plates_high = -1
let plates_low = -1
meas tran held find v(x) at=299.9n
meas tran common find v(vcm) at=299.9n
meas tran released find v(x) at=340n
meas tran x_high find v(x) at=344n
meas tran cal_high find v(calplates) at=344n
meas tran x_low find v(x) at=395n
meas tran cal_low find v(calplates) at=395n
meas tran top_low find v(top) at=449n
meas tran top_high find v(top) at=495n
meas tran plates_high find v(plates) at=499n
meas tran top_final find v(top) at=545n
meas tran plates_low find v(plates) at=545n

* X against VCM at the end of the reset and the step RESET leaves on X. The calibration
* plates' step with TOP held converts that step to a charge, and their step with TOP free
* gives the charge's effect on TOP, which the attenuation refers to the converter input.
if (held gt 0) and (released gt 0) and (cal_high - cal_low gt 0.05) and (plates_high - plates_low gt 0.05)
  let settle_mv = abs(held - common) * 1000
  let injection_mv = (released - held) * 1000
  let attenuation = (top_high - top_final) / (plates_high - plates_low)
  let x_step = x_high - x_low
  let top_step = top_high - top_low
  if (attenuation gt 0.5) and (attenuation lt 1) and (x_step gt 0) and (top_step gt 0)
    let injection_in_mv = abs(injection_mv * top_step / x_step) / attenuation
  end
end
echo "settle_mv = $&settle_mv"
echo "injection_mv = $&injection_mv"
echo "attenuation = $&attenuation"
echo "injection_in_mv = $&injection_in_mv"
.endc

.end
