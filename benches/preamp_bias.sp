* preamp tail headroom and current with both inputs at VCM

* Supply and common mode
vsupply vdd 0 {vdd}
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm_l 2
lcm vcm_l vcm 1n

* Small differential step on INP for the gain
vstep inp vcm 0

* Bias, preamp and the latch as its load, held in reset
xbias bias vdd 0 bias
xpreamp inp vcm outp outn bias vdd 0 preamp
xlatch outp outn latch comp vdd 0 latch
vlatch latch 0 0
cwire_outp outp 0 10f
cwire_outn outn 0 10f

.control
op

* Start as failed so a missing value cannot pass
let tail_vsd_v = -1
let tail_current_ua = -1
let preamp_gain = -1

* Read the tail at the operating point
let tail_vsd_v = v(vdd) - v(xpreamp.source)
let tail_current_ua = abs(@m.xpreamp.xm3.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo "bias diode at $&v(bias) V, preamp outputs at $&v(outp) V"
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_current_ua = $&tail_current_ua"

* Sweep INP by +-1 mV for the small-signal gain
dc vstep -1m 1m 0.5m
let swing = v(outp) - v(outn)
let preamp_gain = (swing[4] - swing[0]) / 2m
echo "preamp_gain = $&preamp_gain"
.endc

.end
