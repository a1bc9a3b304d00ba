* preamp bias cell, drawn: tail current it sets in the preamp

.include $ROOT/build/netlist/bias_amp.spice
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

* Drawn bias cell in its loop, with the preamp it biases and the preamp's own
* load: the coupling capacitors and the latch held in reset
xbias_amp sense vref bias vdd 0 bias_amp
xdut bias sense nbias vdd 0 bias
xpreamp vcm vcm outp outn bias nbias vdd 0 preamp
xcoupling outp outn latp latn coupling_caps
xlatch latp latn reset vcm latch comp vdd 0 latch
vreset reset 0 {vdd}
vlatch latch 0 0

* Wires between the cells, as estimated in the comparator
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
op

* Start as failed so a missing value cannot pass
let tail_current_ua = -1
let tail_vsd_v = -1
let load_drop_v = -1

* Read the tail and the loads at the operating point
let tail_current_ua = abs(@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let tail_vsd_v = v(vdd) - v(xpreamp.source)
let load_drop_v = (v(outp) + v(outn)) / 2
echo "SENSE at $&v(sense) V against VREF $&v(vref) V, bias line at $&v(bias) V, NBIAS at $&v(nbias) V"
echo "tail_vsd_v = $&tail_vsd_v"
echo "load_drop_v = $&load_drop_v"
echo "tail_current_ua = $&tail_current_ua"
.endc

.end
