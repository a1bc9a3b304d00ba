* oursarcal comparator

.subckt comparator INP INN VREF LATCH COMP VDD VSS

* Bias loop, which holds SENSE at VREF
xbias_amp sense VREF bias VDD VSS bias_amp
xbias bias sense VDD VSS bias

* Preamp and latch
xpreamp INP INN outp outn bias VDD VSS preamp
xlatch outp outn LATCH COMP VDD VSS latch

* Estimated wire loads
* About 60 um of metal 2 from the preamp loads to the latch inputs, one each side.
cwire_outp outp VSS 10f
cwire_outn outn VSS 10f
* The bias line runs about 30 um from the bias cell to the tail gate.
cwire_bias bias VSS 5f
* SENSE runs about 20 um from the resistor string to the amplifier input.
cwire_sense sense VSS 3f
* VREF, LATCH and COMP run about 40 um to the block edge.
cwire_vref VREF VSS 5f
cwire_latch LATCH VSS 5f
cwire_comp COMP VSS 5f

.ends comparator
