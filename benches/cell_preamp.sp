* drawn preamp gain at VCM with its bias loop and load

.include $ROOT/build/netlist/bias_amp.spice
.include $ROOT/build/netlist/bias.spice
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

* Small differential step on INP, INN at VCM
vstep inp vcm 0

* Bias loop, preamp, coupling capacitors and the latch held in reset
xbias_amp sense vref bias vdd 0 bias_amp
xbias bias sense nbias vdd 0 bias
xpreamp inp vcm outp outn bias nbias vdd 0 preamp
xcoupling outp outn latp latn coupling_caps
xlatch latp latn reset vcm latch comp vdd 0 latch
vreset reset_src 0 {vdd}
rreset reset_src reset 100
vlatch latch_src 0 0
rlatch latch_src latch 100

* Wire loads between the cells, as in the comparator
cwire_outp outp 0 10f
cwire_outn outn 0 10f
cplate_outp outp 0 5f
cplate_outn outn 0 5f
cwire_latp latp 0 4f
cwire_latn latn 0 4f
cwire_bias bias 0 5f
cwire_nbias nbias 0 5f
cwire_sense sense 0 3f

.control
* Start as failed so a missing value cannot pass
let preamp_gain = -1
let tail_vsd_v = -1
let load_drop_v = -1

op
let tail_vsd_v = v(vdd) - v(xpreamp.source)
let load_drop_v = (v(outp) + v(outn)) / 2
echo "tail_vsd_v = $&tail_vsd_v"
echo "load_drop_v = $&load_drop_v"

* Sweep INP by 1 mV each way; the two halves must agree, or the figure stays failed
dc vstep -1m 1m 0.5m
let swing = v(outp) - v(outn)
let upper = (swing[4] - swing[2]) / 1m
let lower = (swing[2] - swing[0]) / 1m
echo "gain above VCM $&upper, below $&lower"
if abs(upper - lower) lt 0.05 * abs(upper + lower) / 2
  let preamp_gain = (swing[4] - swing[0]) / 2m
end
echo "preamp_gain = $&preamp_gain"
.endc

.end
