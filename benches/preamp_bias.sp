* preamp tail headroom, current and gain with both inputs at VCM

* Supply, reference and common mode
vsupply vdd 0 {vdd}
vsupply_preamp vdd_preamp 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
vsupply_amp vdd_amp 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref_l 2
lref vref_l vref 1n
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm_l 2
lcm vcm_l vcm 1n

* Small differential step on INP for the gain
vstep inp vcm 0

* Bias loop, preamp and its load: the equaliser between trials, the coupling capacitors and
* the latch, held in reset with its inputs stored at VCM.
* The preamp and the bias cells have supply sources of their own, which give their currents,
* because the drawn cells' devices carry other names than the schematic's.
xbias_amp sense vref bias vdd_amp 0 bias_amp
xbias bias sense nbias vdd_bias 0 bias
xpreamp inp vcm outp outn bias nbias vdd_preamp 0 preamp
xequaliser latch outp outn vdd 0 equaliser
xcoupling outp outn latp latn coupling_caps
xlatch latp latn reset vcm latch comp vdd 0 latch
vreset reset 0 {vdd}
vlatch latch 0 0
cwire_outp outp 0 12f
cwire_outn outn 0 12f
cwire_latp latp 0 4f
cwire_latn latn 0 4f
cwire_bias bias 0 5f
cwire_nbias nbias 0 5f
cwire_sense sense 0 3f

.control
op

* Start as failed so a missing value cannot pass
let tail_vsd_v = -1
let tail_current_ua = -1
let load_drop_v = -1
let preamp_gain = -1
let bias_supply_ua = -1

* Read the tail and the loads at the operating point
let tail_vsd_v = v(vdd) - v(xpreamp.source)
let tail_current_ua = -i(vsupply_preamp) * 1e6
let load_drop_v = (v(outp) + v(outn)) / 2
let pair_vsd_v = v(xpreamp.source) - load_drop_v
echo "bias line at $&v(bias) V, SENSE at $&v(sense) V against VREF $&v(vref) V"
echo "pair Vsd $&pair_vsd_v V"

* Add the supply currents of the preamp and bias. The operating point leaves the SR latch
* halfway, so the latch's supply, which also carries its NOR crowbar current, is left out.
let bias_supply_ua = -(i(vsupply_preamp) + i(vsupply_bias) + i(vsupply_amp)) * 1e6
echo "bias_supply_ua = $&bias_supply_ua"
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_current_ua = $&tail_current_ua"
echo "load_drop_v = $&load_drop_v"

* Sweep INP by +-1 mV for the small-signal gain
dc vstep -1m 1m 0.5m
let swing = v(outp) - v(outn)
let preamp_gain = (swing[4] - swing[0]) / 2m
echo "preamp_gain = $&preamp_gain"
.endc

.end
