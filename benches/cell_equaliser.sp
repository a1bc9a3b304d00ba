* preamp output equaliser: pulse width and what a 256 LSB trial leaves at the next decision

.include $ROOT/build/netlist/bias_amp.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/preamp.spice
.include $ROOT/build/netlist/coupling_caps.spice
.include $ROOT/build/netlist/latch.spice

.param hi={vdd}
.param attenuation=0.85
.param half_lsb={0.5 * vref / 1024 * attenuation}
.param trial={256 * vref / 1024 * attenuation}

* Supply, reference and common mode
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref_l 2
lref vref_l vref 1n
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm_l 2
lcm vcm_l vcm 1n

* TOP as the preamp sees it
* A 256 LSB trial starts at 312.5 ns and is decided from 343.75 ns. At 375 ns LATCH falls and
* the next trial brings TOP to 0.5 LSB below VCM within about 2 ns, as the array does at slow.
vtop top_src vcm pwl(0 0 312.5n 0 314.5n {trial} 375n {trial} 377n {-half_lsb})
rtop top_src top 200

* Comparator around the equaliser, storing its offset while RESET is high
xbias_amp sense vref bias vdd 0 bias_amp
xbias bias sense nbias vdd 0 bias
xpreamp top vcm outp outn bias nbias vdd 0 preamp
xcoupling outp outn latp latn coupling_caps
xlatch latp latn reset vcm latch comp vdd 0 latch
xdut latch outp outn vdd 0 equaliser

* Control lines with 100 ps edges behind 100 ohm, as from a bridge
vreset reset_src 0 pwl(0 {hi} 250n {hi} 250.1n 0)
rreset reset_src reset 100
vlatch latch_src 0 pwl(0 0 343.75n 0 343.85n {hi} 375n {hi} 375.1n 0 406.25n 0 406.35n {hi})
rlatch latch_src latch 100

* Wire loads between the cells, as in the comparator
cwire_outp outp 0 12f
cwire_outn outn 0 12f
cwire_latp latp 0 4f
cwire_latn latn 0 4f
cwire_bias bias 0 5f
cwire_nbias nbias 0 5f
cwire_sense sense 0 3f
cwire_latch latch 0 9f

.option method=gear

.control
tran 0.05n 406.25n
let threshold = v(vdd)[0] / 2

* Start as failed so a missing measure cannot pass
let pulse_start = -1
let pulse_end = -1
let swing_before = -1
let swing_decision = -1
meas tran pulse_start when v(xdut.eq)=$&threshold rise=1 td=370n
meas tran pulse_end when v(xdut.eq)=$&threshold fall=1 td=370n
let swing = v(outp) - v(outn)
meas tran swing_before find swing at=374.9n
meas tran swing_decision find swing at=406.2n
set pulse_begin = $&pulse_start
set pulse_end = $&pulse_end
set before = $&swing_before
set decision = $&swing_decision

* Measure the decision's own swing with the same storage and no trial before it
alterparam trial=0
reset
tran 0.05n 406.25n
let swing_alone = 1
let swing = v(outp) - v(outn)
meas tran swing_alone find swing at=406.2n
let pulse_ns = -1
if ($pulse_begin gt 0) and ($pulse_end gt $pulse_begin)
  let pulse_ns = ($pulse_end - $pulse_begin) * 1e9
end
let residual_mv = abs($decision - swing_alone) * 1e3
echo "swing before the pulse $before V, at the decision $decision V, alone $&swing_alone V"
print pulse_ns residual_mv
.endc

.end
