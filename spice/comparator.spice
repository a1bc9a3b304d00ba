* oursarcal comparator

.subckt comparator INP INN LATCH COMP VDD VSS

* Preamp, bias and latch
xbias bias VDD VSS bias
xpreamp INP INN outp outn bias VDD VSS preamp
xlatch outp outn LATCH COMP VDD VSS latch

* Estimated wire loads
* About 60 um of metal 2 from the preamp loads to the latch inputs, one each side.
cwire_outp outp VSS 10f
cwire_outn outn VSS 10f
* The bias line runs about 30 um from the diode to the tail gate.
cwire_bias bias VSS 5f
* LATCH and COMP run about 40 um to the block edge.
cwire_latch LATCH VSS 5f
cwire_comp COMP VSS 5f

.ends comparator
