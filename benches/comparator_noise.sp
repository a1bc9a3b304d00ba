* comparator input noise estimate from .noise, with the stored noise

.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/comparator.spice

* The comparator is clocked and ngspice devices are silent in transient, so the figure is
* an estimate from .noise runs, each integrated from 1 kHz to 10 GHz and referred to TOP:
*   preamp: noise on the latch inputs with RESET low, where they float on the coupling
*     capacitors, divided by the gain A k from TOP to them. Flicker noise below a few MHz,
*     which the storage cancels, is kept, so this part reads high.
*   stored: with RESET high, the noise that the storage switches freeze when they open. The
*     latch inputs carry the switch kT/C, and the preamp outputs carry the preamp noise,
*     which reaches the latch inputs times k. The two are independent, so they add in
*     power, and are divided by A k.
*   latch: input-referred white noise density of a second latch at its metastable point
*     (LATCH high, inputs at VCM), over an equivalent bandwidth of 1 GHz, which is 1/(2T)
*     for an integration time T of 0.5 ns, divided by A k.
* The three add in power at TOP and are divided by the attenuation that an AC run measures
* on the converter's own DAC and comparator: every plate on VREF, both reset switches open.

* Supply, reference and common mode
vsupply vdd 0 {vdd}
vrefsrc vref 0 {vref}
vcmsrc vcm 0 {vcm}

* Comparator with its input on a test source, LATCH low
vsignal inp vcm dc 0 ac 1
vreset reset 0 0
xdut inp vcm vcm vref reset 0 comp vdd 0 comparator

* Second latch at its metastable point
vlatch_signal latch_inp vcm dc 0 ac 1
xlatch latch_inp vcm 0 vcm latch_clock latch_comp vdd 0 latch
vlatch_clock latch_clock 0 {vdd}
* Start the solver from equal outputs, because a drawn latch's small asymmetries can
* otherwise lead the operating point to a decided state
.nodeset v(xlatch.outp)={vdd/2} v(xlatch.outn)={vdd/2}

* Converter for the attenuation, as in the model bench: plates high, calibration plates
* low in fine mode, switches open. 1 Gohm from TOP and X to VCM sets their operating
* point and loads about 7 pF by 3e-5 at 1 MHz. Its own VREF carries the AC signal.
vref_ac vref_dac 0 dc {vref} ac 1
vfine fine_src 0 {vdd}
rfine fine_src adc_fine 100
xadc 0 vref_dac vcm 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 adc_fine 0 adc_comp vdd 0 sar_adc
rtop xadc.top vcm 1g
rx xadc.xcdac.x vcm 1g

* A load resistor's like, fed from a current source, for the check that the kit's poly
* resistors make noise in .noise. The drawn preamp's own loads carry other names.
icheck 0 check_node dc 5u ac 1
xcheck_resistor check_node 0 0 sky130_fd_pr__res_high_po W=1 L=80

* Sparse 1.3 rather than KLU, which breaks .noise
.option sparse

.control
* Start as failed so a missing value cannot pass
let input_noise_mv = 1000
set attenuation = 0
set split = 1
set preamp_latch = 0
set load_resistor = 0
set gain = 1
set gain_out = 1
set stored_out = 0
set stored_latch = 0
set latch_density = 0

* Measure the attenuation at TOP
ac lin 1 1meg 1meg
let attenuation = mag(v(xadc.top))
set attenuation = "$&attenuation"
print attenuation

* Check the second latch at its metastable point
op
let split = abs(v(xlatch.outp) - v(xlatch.outn))
set split = "$&split"
let supply = v(vdd)
set supply = "$&supply"
echo "preamp outputs at $&v(xdut.outp) V, latch outputs $&v(xlatch.outp) V and $&v(xlatch.outn) V"

* Integrate the noise on the floating latch inputs and read A k at 1 kHz
noise v(xdut.latp,xdut.latn) vsignal dec 20 1k 10G 1
let preamp_latch = onoise_total
set preamp_latch = "$&preamp_latch"
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain = "$&gain"

* Check that a poly resistor makes noise
noise v(check_node) icheck dec 20 1k 10G 1
let load_resistor = onoise_total_r.xcheck_resistor.rbody
set load_resistor = "$&load_resistor"
setplot previous

* Read the preamp gain A at 1 kHz, for k
noise v(xdut.outp,xdut.outn) vsignal dec 20 1k 10G 1
setplot previous
let gain_out = onoise_spectrum[0] / inoise_spectrum[0]
set gain_out = "$&gain_out"

* Integrate what the storage holds while RESET is high
alter vreset dc = $supply
noise v(xdut.outp,xdut.outn) vsignal dec 20 1k 10G 1
let stored_out = onoise_total
set stored_out = "$&stored_out"
setplot previous
noise v(xdut.latp,xdut.latn) vsignal dec 20 1k 10G 1
let stored_latch = onoise_total
set stored_latch = "$&stored_latch"
setplot previous
alter vreset dc = 0

* Read the latch white noise density at 1 GHz
noise v(xlatch.outp,xlatch.outn) vlatch_signal dec 20 1k 10G
setplot previous
let latch_density = inoise_spectrum[120]
let density_frequency = frequency[120]
set latch_density = "$&latch_density"
set density_frequency = "$&density_frequency"

* Combine at TOP and refer to the converter input
let bandwidth = 1e9
let coupling = $gain / $gain_out
let preamp_top = $preamp_latch / $gain
let stored_top = sqrt($stored_latch^2 + (coupling * $stored_out)^2) / $gain
let latch_top = $latch_density * sqrt(bandwidth) / $gain
let top_noise = sqrt(preamp_top^2 + stored_top^2 + latch_top^2)
let preamp_top_mv = preamp_top * 1e3
let stored_top_mv = stored_top * 1e3
let latch_top_mv = latch_top * 1e3
let load_resistor_mv = $load_resistor * 1e3
echo "preamp gain $gain_out, A k $gain, k $&coupling, latch density read at $density_frequency Hz"
echo "at TOP: preamp $&preamp_top_mv mV, stored $&stored_top_mv mV, latch $&latch_top_mv mV"
echo "a lone load resistor gives $&load_resistor_mv mV rms across itself"

* Fail on a latch that left its metastable point, on silent load resistors or on a
* missing attenuation
let input_noise_mv = 1000
if ($split lt 1m) and ($load_resistor gt 0) and ($attenuation gt 0.5) and ($attenuation lt 1)
  let input_noise_mv = top_noise / $attenuation * 1e3
else
  echo "latch not metastable, load resistors without noise or no attenuation"
end
print input_noise_mv
.endc

.end
