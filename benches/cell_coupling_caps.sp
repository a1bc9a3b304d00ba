* drawn coupling capacitors: the two sides' coupling ratio into the latch

.include $ROOT/build/netlist/bias_amp.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/preamp.spice
.include $ROOT/build/netlist/latch.spice

* Supply, reference and common mode
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref_l 2
lref vref_l vref 1n
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm_l 2
lcm vcm_l vcm 1n

* Common-mode test signal on both preamp inputs
vin in_src vcm dc 0 ac 1
rin in_src in 200

* Preamp and latch around the capacitors, the latch inputs released and LATCH low,
* as between the sampling instant and the first decision
xbias_amp sense vref bias vdd 0 bias_amp
xbias bias sense nbias vdd 0 bias
xpreamp in in outp outn bias nbias vdd 0 preamp
xcoupling outp outn latp latn coupling_caps
xlatch latp latn reset vcm latch comp vdd 0 latch
vreset reset_src 0 0
rreset reset_src reset 100
vlatch latch_src 0 0
rlatch latch_src latch 100

* Wire loads between the cells, as in the comparator
cwire_outp outp 0 10f
cwire_outn outn 0 10f
cwire_latp latp 0 4f
cwire_latn latn 0 4f
cwire_bias bias 0 5f
cwire_nbias nbias 0 5f
cwire_sense sense 0 3f

* A second copy with both plates held, for each side's capacitance
xmeter meter_outp meter_outn meter_latp meter_latn coupling_caps
vmeter meter_src vcm dc 0 ac 1
rmeter_p meter_src meter_outp 100
rmeter_n meter_src meter_outn 100
vhold_p meter_latp vcm 0
vhold_n meter_latn vcm 0

.control
* Start as failed so a missing value cannot pass
let ratio_mismatch_pct = 100

op
ac lin 1 10meg 10meg
let omega = 2 * pi * real(frequency)
let c_p_ff = 1e15 * mag(i(vhold_p)) / (omega * mag(v(meter_outp) - v(meter_latp)))
let c_n_ff = 1e15 * mag(i(vhold_n)) / (omega * mag(v(meter_outn) - v(meter_latn)))
let k_p = mag(v(latp) / v(outp))
let k_n = mag(v(latn) / v(outn))
echo "c_p_ff = $&c_p_ff"
echo "c_n_ff = $&c_n_ff"
echo "k_p = $&k_p"
echo "k_n = $&k_n"

* A side that lost its capacitors couples far less than 0.5, and the figure stays failed
if k_p gt 0.5 and k_n gt 0.5 and k_p lt 1 and k_n lt 1
  let ratio_mismatch_pct = 100 * abs(k_p - k_n) / ((k_p + k_n) / 2)
end
echo "ratio_mismatch_pct = $&ratio_mismatch_pct"
.endc

.end
