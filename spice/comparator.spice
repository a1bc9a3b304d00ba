* oursarcal comparator

.subckt comparator INP INN VCM VREF RESET LATCH COMP VDD VSS

* Bias loop, which holds SENSE at VREF
xbias_amp sense VREF bias VDD VSS bias_amp
xbias bias sense nbias VDD VSS bias

* Preamp, output equaliser, offset storage and latch
* The coupling capacitors store the preamp output, offset included, while RESET holds the latch
* inputs at VCM. The storage switches in the latch open before the TOP reset switch (see the
* latch schematic), so the sampling instant stays where the TOP switch opens.
xpreamp INP INN outp outn bias nbias VDD VSS preamp
xequaliser LATCH outp outn VDD VSS equaliser
xcoupling outp outn latp latn coupling_caps
xlatch latp latn RESET VCM LATCH COMP VDD VSS latch

* Estimated wire loads
* About 60 um of metal 2 from the preamp loads to the coupling capacitors, one each side,
* with the equaliser on a short tap beside the route.
cwire_outp outp VSS 12f
cwire_outn outn VSS 12f
* About 30 um of metal 4 from the top plates to the latch inputs.
cwire_latp latp VSS 4f
cwire_latn latn VSS 4f
* The bias line runs about 30 um from the bias cell to the tail gate.
cwire_bias bias VSS 5f
* NBIAS runs about 40 um from the bias cell to the bleed sinks.
cwire_nbias nbias VSS 5f
* SENSE runs about 20 um from the resistor string to the amplifier input.
cwire_sense sense VSS 3f
* VREF, RESET, LATCH and COMP run about 40 um to the block edge, and VCM as far to the latch.
* LATCH runs about 30 um more to the equaliser.
cwire_vref VREF VSS 5f
cwire_reset RESET VSS 5f
cwire_vcm VCM VSS 5f
cwire_latch LATCH VSS 9f
cwire_comp COMP VSS 5f

.ends comparator
