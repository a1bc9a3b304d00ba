* oursarcal analog core

.subckt sar_adc VIN VREF VCM SAMPLE RESET D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DD
+ CAL4 CAL3 CAL2 CAL1 CAL0 FINE LATCH COMP VDD VSS

* Capacitive DAC with input and reset switches
xcdac VIN VREF VCM TOP SAMPLE RESET D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DD
+ CAL4 CAL3 CAL2 CAL1 CAL0 FINE VDD VSS cdac

* Comparator against VCM, storing its offset while RESET is high
xcomparator TOP VCM VCM VREF RESET LATCH COMP VDD VSS comparator

.ends sar_adc
