* preamp bias loop gain and phase margin

* Supply, reference and common mode
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref_l 2
lref vref_l vref 1n
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm_l 2
lcm vcm_l vcm 1n

* Break the loop at the amplifier input. The inductor closes it at DC, so every node
* keeps its operating point, and the capacitor lets the test signal in above a few mHz.
* The amplifier input is a gate, so SENSE sees no change of load at the break.
lbreak sense amp_in 1e9
cinject amp_in inject 1
vinject inject 0 dc 0 ac 1

* Bias loop with its load: the preamp, the equaliser, the coupling
* capacitors and the latch, held in reset with its inputs stored at VCM
xbias_amp amp_in vref bias vdd 0 bias_amp
xbias bias sense nbias vdd 0 bias
xpreamp vcm vcm outp outn bias nbias vdd 0 preamp
xequaliser latch outp outn vdd 0 equaliser
xcoupling outp outn latp latn coupling_caps
xlatch latp latn reset vcm latch comp vdd 0 latch
vreset reset 0 {vdd}
vlatch latch 0 0
cwire_outp outp 0 12f
cwire_outn outn 0 12f
cplate_outp outp 0 5f
cplate_outn outn 0 5f
cwire_latp latp 0 4f
cwire_latn latn 0 4f
cwire_bias bias 0 5f
cwire_nbias nbias 0 5f
cwire_sense sense 0 3f

.control
op
echo "SENSE at $&v(sense) V against VREF $&v(vref) V, bias line at $&v(bias) V"

ac dec 50 1 10G

* Start as failed so a missing value cannot pass. The values live in the ac plot, where the
* lines below print them.
let phase_margin_deg = -1
let loop_gain_db = -1
let unity_gain_mhz = -1
let loop = -v(sense) / v(amp_in)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
let low_db = -1
let low_phase = 180
let unity = -1
let unity_phase = 0
meas ac low_db find loop_db at=10
meas ac low_phase find loop_phase at=10
meas ac unity when loop_db=0
meas ac unity_phase find loop_phase at=unity

* A loop with positive feedback starts near 180 degrees: leave the margin failed then
if (abs(low_phase) lt 45) and (unity gt 0)
  let loop_gain_db = low_db
  let unity_gain_mhz = unity / 1e6
  let phase_margin_deg = 180 + unity_phase
else
  echo "loop phase at 10 Hz is $&low_phase deg or no unity-gain crossing"
end
echo "loop_gain_db = $&loop_gain_db"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
