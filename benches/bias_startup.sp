* preamp bias start-up from zero

* Supply, reference and common mode ramp together from zero in 1 us.
* The DC values serve the operating point that the start-up is compared with.
vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vsupply_preamp vdd_preamp 0 dc {vdd} pwl(0 0 1u {vdd})
vrefsrc vref_src 0 dc {vref} pwl(0 0 1u {vref})
rref vref_src vref_l 2
lref vref_l vref 1n
vcmsrc vcm_src 0 dc {vcm} pwl(0 0 1u {vcm})
rcm vcm_src vcm_l 2
lcm vcm_l vcm 1n

* Bias loop with its load: the preamp, the equaliser, the coupling
* capacitors and the latch, held in reset with its inputs stored at VCM.
* The preamp has a supply source of its own, whose current is the tail current, because
* the drawn preamp's devices carry other names than the schematic's.
xbias_amp sense vref bias vdd 0 bias_amp
xbias bias sense nbias vdd 0 bias
xpreamp vcm vcm outp outn bias nbias vdd_preamp 0 preamp
xequaliser latch outp outn vdd 0 equaliser
xcoupling outp outn latp latn coupling_caps
xlatch latp latn reset vcm latch comp vdd 0 latch
vreset reset 0 dc {vdd} pwl(0 0 1u {vdd})
vlatch latch 0 0
cwire_outp outp 0 12f
cwire_outn outn 0 12f
cwire_latp latp 0 4f
cwire_latn latn 0 4f
cwire_bias bias 0 5f
cwire_nbias nbias 0 5f
cwire_sense sense 0 3f

.option method=gear

.control
* Start as failed so a missing value cannot pass
let startup_tail_ua = -1
let startup_share = -1

* Read the tail current at the normal operating point
op
let operating_ua = -i(vsupply_preamp) * 1e6
echo "operating point: tail $&operating_ua uA, SENSE $&v(sense) V"
set operating_ua = "$&operating_ua"

* Ramp everything from zero and read the tail after 10 us
save vsupply_preamp#branch sense bias
tran 5n 10u uic
let tail_ua = -i(vsupply_preamp) * 1e6
let start_ua = -1
let settled_ua = -1
let settle_time = -1
meas tran start_ua find tail_ua at=10n
meas tran settled_ua avg tail_ua from=9u to=10u
meas tran settle_time when tail_ua=0.9*settled_ua rise=1
let settle_us = settle_time * 1e6
echo "tail at $&start_ua uA after 10 ns, 90% of its settled current at $&settle_us us"

* A run that did not start from zero shows nothing about start-up: leave it failed. The
* preamp's supply charges its gates and wells as it ramps, a few uA, so the current after
* 10 ns only has to stay well below the operating current.
if (start_ua ge 0) and (start_ua lt 0.1 * $operating_ua) and (settled_ua gt 0) and ($operating_ua gt 0)
  let startup_tail_ua = settled_ua
  let startup_share = settled_ua / $operating_ua
end
echo "startup_tail_ua = $&startup_tail_ua"
echo "startup_share = $&startup_share"
.endc

.end
