* comparator input noise estimate from .noise

* The comparator is clocked and ngspice devices are silent in transient, so the figure is
* an estimate from two .noise runs, referred to the converter input:
*   preamp: output noise of OUTP - OUTN integrated from 1 kHz to 10 GHz, divided by the
*     low-frequency gain, with the latch in reset as its load
*   latch: input-referred white noise density of the latch at its metastable point (LATCH
*     high, inputs at the preamp output common mode), over an equivalent bandwidth of
*     1 GHz, which is 1/(2T) for an integration time T of 0.5 ns, divided by the preamp gain
* The two add in power at TOP and are divided by a = 0.83 (C_T over C_T plus Cp).

* Supply, reference and common mode
vsupply vdd 0 {vdd}
vrefsrc vref 0 {vref}
vcmsrc vcm 0 {vcm}

* Preamp with the latch in reset as its load
vsignal inp vcm dc 0 ac 1
xbias_amp sense vref bias vdd 0 bias_amp
xbias bias sense vdd 0 bias
xpreamp inp vcm outp outn bias vdd 0 preamp
xload outp outn load_latch load_comp vdd 0 latch
vload_latch load_latch 0 0
cwire_outp outp 0 10f
cwire_outn outn 0 10f
cwire_bias bias 0 5f
cwire_sense sense 0 3f

* Second latch at its metastable point
vlatch_cm latch_cm 0 0.6
vlatch_signal latch_inp latch_cm dc 0 ac 1
xlatch latch_inp latch_cm latch_clock latch_comp vdd 0 latch
vlatch_clock latch_clock 0 {vdd}

* Sparse 1.3 rather than KLU, which breaks .noise
.option sparse

.control
* Start as failed so a missing value cannot pass
let input_noise_mv = 1000
set split = 1
set preamp_out = 0
set load_resistor = 0
set gain = 1
set latch_density = 0

* Put the latch inputs at the preamp output common mode
op
let common_mode = v(outp)
set common_mode = "$&common_mode"
alter vlatch_cm dc = $common_mode
op
let split = abs(v(xlatch.outp) - v(xlatch.outn))
set split = "$&split"
echo "preamp output common mode $common_mode V, latch outputs $&v(xlatch.outp) V and $&v(xlatch.outn) V"

* Integrate the preamp output noise and read its gain at 1 kHz
noise v(outp,outn) vsignal dec 20 1k 10G 1
let preamp_out = onoise_total
let load_resistor = onoise_total_r.xpreamp.xr1.rbody
set preamp_out = "$&preamp_out"
set load_resistor = "$&load_resistor"
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain = "$&gain"

* Read the latch white noise density at 1 GHz
noise v(xlatch.outp,xlatch.outn) vlatch_signal dec 20 1k 10G
setplot previous
let latch_density = inoise_spectrum[120]
let density_frequency = frequency[120]
set latch_density = "$&latch_density"
set density_frequency = "$&density_frequency"

* Combine at TOP and refer to the converter input
let attenuation = 0.83
let bandwidth = 1e9
let preamp_top = $preamp_out / $gain
let latch_top = $latch_density * sqrt(bandwidth) / $gain
let top_noise = sqrt(preamp_top^2 + latch_top^2)
let preamp_top_mv = preamp_top * 1e3
let latch_top_mv = latch_top * 1e3
let load_resistor_mv = $load_resistor * 1e3
echo "preamp gain $gain, latch density read at $density_frequency Hz"
echo "at TOP: preamp $&preamp_top_mv mV, latch $&latch_top_mv mV"
echo "one load resistor gives $&load_resistor_mv mV rms at the preamp output"

* Fail on a latch that left its metastable point or on silent load resistors
let input_noise_mv = 1000
if ($split lt 1m) and ($load_resistor gt 0)
  let input_noise_mv = top_noise / attenuation * 1e3
else
  echo "latch not metastable or load resistors without noise"
end
print input_noise_mv
.endc

.end
